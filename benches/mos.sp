mos bench: on-resistance per width of the sweep's widest transistors

* nmos, 400 fingers of 26.84 um: gate at vdd, source and body at ground
xn n_drain n_gate 0 0 n5v_w26p84_nf400_ring
vn_gate n_gate 0 {vdd}
vn_drain n_drain 0 0.05

* pmos of the same size: gate at ground, source and body at vdd
xp p_drain 0 p_source p_source p5v_w26p84_nf400_ring
vp_source p_source 0 {vdd}
vp_drain p_drain 0 {vdd - 0.05}

.control
set num_threads=1
op

* 10.7 mm of gate passes amperes at 50 mV, so a transistor that passes
* under 1 mA is taken as missing and the run stops before it prints
let current_n = -i(vn_drain)
let current_p = i(vp_drain)
if current_n < 1e-3
  echo "error: mos bench: no current through the nmos"
  quit 1
end
if current_p < 1e-3
  echo "error: mos bench: no current through the pmos"
  quit 1
end

let ron_w_n_kohm_um = 0.05 / current_n * 400 * 26.84 / 1000
let ron_w_p_kohm_um = 0.05 / current_p * 400 * 26.84 / 1000
echo "ron_w_n_kohm_um = $&ron_w_n_kohm_um"
echo "ron_w_p_kohm_um = $&ron_w_p_kohm_um"
.endc
.end
