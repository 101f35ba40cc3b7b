matching bench: ratio of the 3:4 mirror and offset of the common-centroid pair

* mirror: 100 nA into the diode-connected input, output held at vdd/2
xmirror m_in m_out 0 0 mr_n5v_w5_l5_nf2_r3to4_cc
im_in 0 m_feed 100n
rm_feed m_feed 0 1e15
vm_in m_feed m_in 0
vm_out m_out 0 {vdd/2}

* pair: 100 nA into each diode-connected device, sources and body at ground
xpair p_a p_a 0 p_b p_b 0 0 cp_n5v_w8_l2_nf2_abba
ip_a 0 p_feed_a 100n
rp_feed_a p_feed_a 0 1e15
vp_a p_feed_a p_a 0
ip_b 0 p_feed_b 100n
rp_feed_b p_feed_b 0 1e15
vp_b p_feed_b p_b 0

* supply level for the checks below
vsupply supply 0 {vdd}

.control
set num_threads=1

* a vector set before op stays in the const plot, so a failed op leaves
* solved at 0 there instead of an error that the run would step over
let solved = 0
op
let solved = length(v(supply))
if solved = 0
  echo "error: matching bench: no operating point"
  quit 1
end

* an open branch leaves its 100 nA in the 1e15 Ohm resistor beside the
* source, so the operating point still solves; a branch under 10 nA or a
* diode-connected node above vdd stops the run before it prints a figure
let current_in = i(vm_in)
let current_out = -i(vm_out)
let current_a = i(vp_a)
let current_b = i(vp_b)
let supply = v(supply)
if current_in < 10e-9
  echo "error: matching bench: no current into the mirror input"
  quit 1
end
if v(m_in) > supply
  echo "error: matching bench: the mirror input sits above vdd"
  quit 1
end
if current_out < 10e-9
  echo "error: matching bench: no current from the mirror output"
  quit 1
end
if current_a < 10e-9
  echo "error: matching bench: no current through pair device A"
  quit 1
end
if v(p_a) > supply
  echo "error: matching bench: pair device A sits above vdd"
  quit 1
end
if current_b < 10e-9
  echo "error: matching bench: no current through pair device B"
  quit 1
end
if v(p_b) > supply
  echo "error: matching bench: pair device B sits above vdd"
  quit 1
end

let ratio_error_pct = 100 * abs(current_out / current_in / (4 / 3) - 1)
let pair_offset_mv = 1000 * (v(p_a) - v(p_b))
echo "ratio_error_pct = $&ratio_error_pct"
echo "pair_offset_mv = $&pair_offset_mv"
.endc
.end
