*------------------------------------------------------------------------------
* lock_detect.spice  window comparator on ref for READY
*------------------------------------------------------------------------------
.subckt lock_detect ref look still en ibias vdd vss

*------------------------------------------------------------------ bias
* 2 uA from the bench diode
xnref  pbias_d     ibias       vss       vss     sky130_fd_pr__nfet_01v8      w=0.8   l=2     ad=0.23   as=0.23   pd=2.18   ps=2.18
xnrsw  pbias       en          pbias_d   vss     sky130_fd_pr__nfet_01v8      w=0.8   l=0.15  ad=0.23   as=0.23   pd=2.18   ps=2.18
* 36 um2 here and in xpstr, whose current scales the window
xpbias pbias       pbias       vdd       vdd     sky130_fd_pr__pfet_01v8_lvt  w=6     l=6     ad=1.74   as=1.74   pd=12.58  ps=12.58
xpboff pbias       en          vdd       vdd     sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

*------------------------------------------------------------------ window string
* 2 uA through about 3.6 kohm a leg puts the edges 7 mV either side of center at tt, and
* x follows ref at 0.86 of its change. Edges of 5 mV failed a window at tt and 85 C
* that began with the rail 0.87 % low, in which ref moved 6.2 mV. The bottom diode runs
* in weak inversion, so the taps stay stiff against the charge of the input gates at
* each look edge.
xpstr  upper       pbias       vdd       vdd     sky130_fd_pr__pfet_01v8_lvt  w=6     l=6     ad=1.74   as=1.74   pd=12.58  ps=12.58
xrup   upper       center      vss       sky130_fd_pr__res_high_po_1p41 l=14
xrdn   center      lower       vss       sky130_fd_pr__res_high_po_1p41 l=14
xnstr  lower       lower       vss       vss     sky130_fd_pr__nfet_01v8      w=5     l=0.5   ad=1.45   as=1.45   pd=10.58  ps=10.58

*------------------------------------------------------------------ upper comparator
* While look is high the amplifier is closed on itself through xfb, so x holds center
* plus the offset while ref is stored on xcs. After look, in steps from center to the
* edge and the offset cancels. The pair is lvt for headroom at ss_cold, and its poor
* matching does not reach the window edges.
* pair and mirror, with 4 uA tails so x is zeroed within the 50 ns of look
xptup  tail_up     pbias       vdd       vdd     sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58
xpiup  mirror_up   in_up       tail_up   tail_up sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58
xpxup  out_up      x_up        tail_up   tail_up sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58
xnmup  mirror_up   mirror_up   vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
xnoup  out_up      mirror_up   vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
* sampling capacitor, 0.24 pF, so the two load ref with less than 0.5 pF
xcsup  x_up        ref         sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* zeroing switch, whose channel charge the half-size dummies take back on both sides
xfbup  out_up      look_buf    x_up      vss     sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
xdxup  x_up        look_late_b x_up      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
xdoup  out_up      look_late_b out_up    vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
* reference select
xmcup  in_up       look_buf    center    vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
xmeup  in_up       look_late_b upper     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

*------------------------------------------------------------------ lower comparator
* pair and mirror
xptdn  tail_dn     pbias       vdd       vdd     sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58
xpidn  mirror_dn   in_dn       tail_dn   tail_dn sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58
xpxdn  out_dn      x_dn        tail_dn   tail_dn sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58
xnmdn  mirror_dn   mirror_dn   vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
xnodn  out_dn      mirror_dn   vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
* sampling capacitor
xcsdn  x_dn        ref         sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* zeroing switch and dummies
xfbdn  out_dn      look_buf    x_dn      vss     sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
xdxdn  x_dn        look_late_b x_dn      vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
xdodn  out_dn      look_late_b out_dn    vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
* reference select
xmcdn  in_dn       look_buf    center    vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
xmedn  in_dn       look_late_b lower     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

*------------------------------------------------------------------ gain stages
* Each stage is zeroed with its comparator, so it trips where out sat during look and
* no offset of the amplifier output reaches the window edges.
xplup  above       pbias       vdd       vdd     sky130_fd_pr__pfet_01v8_lvt  w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
xngup  above       gate_up     vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xazup  above       look_buf    gate_up   vss     sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
xdgup  gate_up     look_late_b gate_up   vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
xccup  gate_up     out_up      sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xpldn  below_b     pbias       vdd       vdd     sky130_fd_pr__pfet_01v8_lvt  w=2     l=4     ad=0.58   as=0.58   pd=4.58   ps=4.58
xngdn  below_b     gate_dn     vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xazdn  below_b     look_buf    gate_dn   vss     sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
xdgdn  gate_dn     look_late_b gate_dn   vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
xccdn  gate_dn     out_dn      sky130_fd_pr__cap_mim_m3_1 w=3 l=3

*------------------------------------------------------------------ look buffer
* en low acts as a look, so the amplifiers start closed and x starts at vss
xlkn0  look_b      en_b        vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xlkn1  look_b      look        vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xlkp0  look_s      en_b        vdd       vdd     sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
xlkp1  look_b      look        look_s    vdd     sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
xlkn2  look_buf    look_b      vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xlkp2  look_buf    look_b      vdd       vdd     sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
* one gate later, so in leaves center only once xfb is open
xlkn3  look_late_b look_buf    vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xlkp3  look_late_b look_buf    vdd       vdd     sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

*------------------------------------------------------------------ hold
* still is held high from look rising until 50 to 90 ns after it falls, while the
* outputs leave their zeroed state
xdln   delay       look_buf    vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xdlp   delay       look_buf    vdd       vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=12    ad=0.12   as=0.12   pd=1.42   ps=1.42
xcdl   delay       vss         sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xhdn1  hold        delay       vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xhdp1  hold        delay       vdd       vdd     sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xhdn2  hold_b      hold        vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xhdp2  hold_b      hold        vdd       vdd     sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

*------------------------------------------------------------------ output logic
xinvn  en_b        en          vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xinvp  en_b        en          vdd       vdd     sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
xabn   above_b     above       vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xabp   above_b     above       vdd       vdd     sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
* inside_b: NAND of above_b and below_b
xinn1  inside_b    above_b     inside_s  vss     sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xinn2  inside_s    below_b     vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xinp1  inside_b    above_b     vdd       vdd     sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xinp2  inside_b    below_b     vdd       vdd     sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
* still = en and (hold or inside)
xstn1  still       hold_b      still_s   vss     sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xstn2  still_s     inside_b    vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xstn3  still       en_b        vss       vss     sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xstp1  still_p     hold_b      vdd       vdd     sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
xstp2  still_p     inside_b    vdd       vdd     sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
xstp3  still       en_b        still_p   vdd     sky130_fd_pr__pfet_01v8      w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

*------------------------------------------------------------------ enable
xuoff  out_up      en_b        vss       vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
xdoff  out_dn      en_b        vss       vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
xaoff  above       en_b        vss       vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
xboff  below_b     en_b        vss       vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42

*------------------------------------------------------------------ wire load
cw_ref    ref      vss  10f
cw_xup    x_up     vss  5f
cw_xdn    x_dn     vss  5f
cw_outup  out_up   vss  3f
cw_outdn  out_dn   vss  3f
cw_center center   vss  3f
cw_still  still    vss  3f
cw_ibias  ibias    vss  10f
.ends lock_detect
