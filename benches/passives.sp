passives bench: the comparator's 0.5 MOhm resistor and 0.2 pF capacitor

* resistor: 10 mV across it at mid-supply, as in the comparator's loop,
* substrate at ground; the body's value depends on its voltage to SUB
xr r_a r_b 0 xres_w069_sq230
vr r_a 0 {vdd/2 + 0.005}
vr_b r_b 0 {vdd/2 - 0.005}

* capacitor: 1 V at 1 MHz, bottom plate at ground
xc c_top 0 mim_w9p85_l9p85
vc c_top 0 dc 0 ac 1

.control
set num_threads=1
op
let current_r = -i(vr)
if current_r < 1e-9
  echo "error: passives bench: no current through the resistor"
  quit 1
end
* held in a variable, since the ac plot below hides the op vectors, and
* printed only once the capacitor has passed its check too
let resistor_mohm = 0.01 / current_r / 1e6
set resistor_mohm = "$&resistor_mohm"

ac lin 1 1meg 1meg
let capacitor_pf = abs(imag(i(vc))) / (2 * pi * 1e6) * 1e12
if capacitor_pf < 1e-3
  echo "error: passives bench: no current through the capacitor"
  quit 1
end

echo "resistor_mohm = $resistor_mohm"
echo "capacitor_pf = $&capacitor_pf"
.endc
.end
