switch bench: on-resistance of the reference switch arrays

* nmos array: gate at vdd, source and body at ground
xn n_drain n_gate 0 0 sw_n5v_w6_l050_nf8_c2
vn_gate n_gate 0 {vdd}
vn_drain n_drain 0 0.05

* pmos array: gate at ground, source and body at vdd, outer ring at ground
xp p_drain 0 p_source p_source 0 sw_p5v_w10_l050_nf8_c4
vp_source p_source 0 {vdd}
vp_drain p_drain 0 {vdd - 0.05}

.control
set num_threads=1
op

* a switch that passes under 1 uA (over 50 kOhm) is taken as missing, so
* the run stops before it prints a figure
let current_n = -i(vn_drain)
let current_p = i(vp_drain)
if current_n < 1e-6
  echo "error: switch bench: no current through the nmos array"
  quit 1
end
if current_p < 1e-6
  echo "error: switch bench: no current through the pmos array"
  quit 1
end

let ron_n_ohm = 0.05 / current_n
let ron_p_ohm = 0.05 / current_p
echo "ron_n_ohm = $&ron_n_ohm"
echo "ron_p_ohm = $&ron_p_ohm"
.endc
.end
