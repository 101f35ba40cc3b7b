bypass bench: run-mode leakage of the native bypass array

* 50 um of nfet_03v3_nvt at L = 0.9 um in its isolated p-well; gate and
* well at the VNEG clamp's upper end, drain at vdd, deep n-well at vdd
xb b_drain b_vneg 0 b_vneg b_deep 0 sw_nvt_w5_l090_nf5_c2_iso
vb_vneg b_vneg 0 -0.8
vb_drain b_drain 0 {vdd}
vb_deep b_deep 0 {vdd}

* the same array as a diode at Vgs = 0, as in start mode, 0.1 V forward
xs s_drain 0 0 0 s_deep 0 sw_nvt_w5_l090_nf5_c2_iso
vs_drain s_drain 0 0.1
vs_deep s_deep 0 {vdd}

.control
set num_threads=1
op

* the start-mode path must conduct, or the array is taken as missing and
* the run stops before it prints
let current_on = -i(vs_drain)
if current_on < 10e-9
  echo "error: bypass bench: no current through the array at Vgs = 0"
  quit 1
end

let bypass_off_na = -1e9 * i(vb_drain)
let bypass_on_ua = 1e6 * current_on
echo "bypass_off_na = $&bypass_off_na"
echo "bypass_on_ua = $&bypass_on_ua"
.endc
.end
