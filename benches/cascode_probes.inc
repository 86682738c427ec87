* ------------------------------------------------------------------
* cascode_probes.inc  PMOS cascode current, schematic runs only
* ------------------------------------------------------------------
* The including deck saves the three device currents below, runs the
* transient and sets two judged windows (win1_from to win1_to and
* win2_from to win2_to, equal where it judges one).
.control
let icasc1 = abs(@m.xdut.xota.xmpc1.msky130_fd_pr__pfet_01v8[id])
let icasc2 = abs(@m.xdut.xota.xmpc2.msky130_fd_pr__pfet_01v8[id])
let itail = @m.xdut.xota.xmt.msky130_fd_pr__nfet_01v8[id]

* PMOS cascode current of each side against the tail (R3)
meas tran c1w1 min icasc1 from=$&win1_from to=$&win1_to
meas tran c2w1 min icasc2 from=$&win1_from to=$&win1_to
meas tran c1w2 min icasc1 from=$&win2_from to=$&win2_to
meas tran c2w2 min icasc2 from=$&win2_from to=$&win2_to
meas tran tailw1 max itail from=$&win1_from to=$&win1_to
meas tran tailw2 max itail from=$&win2_from to=$&win2_to
let cascode_min_side1_ua = 1e6 * min(c1w1, c1w2)
let cascode_min_side2_ua = 1e6 * min(c2w1, c2w2)
let tail_max_ua = 1e6 * max(tailw1, tailw2)
let cascode_to_tail = min(cascode_min_side1_ua, cascode_min_side2_ua) / tail_max_ua
echo "cascode_min_side1_ua = $&cascode_min_side1_ua"
echo "cascode_min_side2_ua = $&cascode_min_side2_ua"
echo "tail_max_ua = $&tail_max_ua"
echo "cascode_to_tail = $&cascode_to_tail"

.endc
