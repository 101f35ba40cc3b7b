matching_p bench: ratio of the PMOS 4:3 mirror and offset of the PMOS common-centroid pair

* mirror: 100 nA out of the diode-connected input, output held at vdd/2
xmirror m_in m_out supply supply mr_p5v_w5_l5_nf2_r4to3_cc_ring
im_in m_feed 0 100n
rm_feed m_feed 0 1e15
vm_in m_in m_feed 0
vm_out m_out 0 {vdd/2}

* pair: 100 nA out of each diode-connected device, sources and body at vdd
xpair p_a p_a supply p_b p_b supply supply cp_p5v_w14_l2_nf2_abba
ip_a p_feed_a 0 100n
rp_feed_a p_feed_a 0 1e15
vp_a p_a p_feed_a 0
ip_b p_feed_b 0 100n
rp_feed_b p_feed_b 0 1e15
vp_b p_b p_feed_b 0

vsupply supply 0 {vdd}

.control
set num_threads=1

* a vector set before op stays in the const plot, so a failed op leaves
* solved at 0 there instead of an error that the run would step over
let solved = 0
op
let solved = length(v(supply))
if solved = 0
  echo "error: matching_p bench: no operating point"
  quit 1
end

* an open branch leaves its 100 nA in the 1e15 Ohm resistor beside the
* source, so the operating point still solves; a branch under 10 nA or a
* diode-connected node below ground stops the run before it prints
let current_in = i(vm_in)
let current_out = i(vm_out)
let current_a = i(vp_a)
let current_b = i(vp_b)
if current_in < 10e-9
  echo "error: matching_p bench: no current out of the mirror input"
  quit 1
end
if v(m_in) < 0
  echo "error: matching_p bench: the mirror input sits below ground"
  quit 1
end
if current_out < 10e-9
  echo "error: matching_p bench: no current into the mirror output"
  quit 1
end
if current_a < 10e-9
  echo "error: matching_p bench: no current through pair device A"
  quit 1
end
if v(p_a) < 0
  echo "error: matching_p bench: pair device A sits below ground"
  quit 1
end
if current_b < 10e-9
  echo "error: matching_p bench: no current through pair device B"
  quit 1
end
if v(p_b) < 0
  echo "error: matching_p bench: pair device B sits below ground"
  quit 1
end

let ratio_p_error_pct = 100 * abs(current_out / current_in / (3 / 4) - 1)
let pair_p_offset_mv = 1000 * (v(p_a) - v(p_b))
echo "ratio_p_error_pct = $&ratio_p_error_pct"
echo "pair_p_offset_mv = $&pair_p_offset_mv"
.endc
.end
