* ============================================================================
* dulna_detector.spice       tank envelope detector with sleep reset
* ============================================================================
.subckt dulna_detector tank det_reset vdet vbn asleep vdd vss

* ----------------------------------------------------------------------------
* Sleep timer
* ----------------------------------------------------------------------------
* A det_reset pulse of one half cycle leaves the detector running, so each
* code is measured without a restart. Only det_reset held high for about
* 35 ns (idle) charges the timer past the inverter threshold, switches every
* tail off and parks vdet at vss. Release is immediate. asleep also puts the
* comparator's preamp to sleep. The calibration logic releases det_reset a
* settle phase ahead of code 0, which covers the wake-up and the small kick
* that the tails give vbn as they turn on.
* Minimum inverters and switches throughout
XPRI  reset_b  det_reset vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRI  reset_b  det_reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPTC  timer_top reset_b  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 98 kohm and 0.49 pF: 48 ns, so a 10 ns pulse reaches only a fifth of vdd
XRTC  timer_top timer vss rppd w=0.5u l=192u
XCTC  timer     vss   cap_cmim w=18u l=18u
XNTD  timer    reset_b   vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPAW  awake    timer     vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNAW  awake    timer     vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPAS  asleep   awake     vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNAS  asleep   awake     vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Rectifier pair
* ----------------------------------------------------------------------------
* The signal device sees the tank through XCC and the reference device sees
* no RF. Both gates are fed from bias through equal networks, so a bias step
* is common mode and does not move the current split.
* 100 fF against about 22 fF of gate: 83% of the tank swing, 17 fF on the tank
XCC   tank       gate_sig  cap_cmim w=8.16u l=8.16u
* Twin of XCC, returned to vdd like the tank
XCR   vdd        gate_ref  cap_cmim w=8.16u l=8.16u
* 14 kohm: bias recovers in 2 ns; seen from the tank, above 20 kohm
XRBS  gate_sig   bias      vss rppd w=0.5u l=27.3u
XRBR  gate_ref   bias      vss rppd w=0.5u l=27.3u
* Wide and short: near weak inversion at 50 uA, the steepest rectification
XNSG  bias       gate_sig  common vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* Half the signal device, a third of the tail
XNRF  rect_out   gate_ref  common vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* The signal drain is the gate bias. 7.7 kohm and 15 kohm put bias and
* rect_out at the same level, 0.33 V below vdd, for the next pair.
XRBI  vdd        bias      vss rppd w=1u   l=29.7u
XRRO  vdd        rect_out  vss rppd w=0.5u l=29.3u
* 1 pF RF short from source to drain of the signal device. Returned to vss,
* it would load the common mode and slow the wake-up.
XCSB  common     bias      cap_cmim w=25.82u l=25.82u
* 150 fF and 50 fF: enough RF filtering, settling within 30 ns
XCBI  bias       vss       cap_cmim w=10u    l=10u
XCRO  rect_out   vss       cap_cmim w=5.77u  l=5.77u
* Copy of the input stage's M3 with its choke-drop replica: 50 uA
XNT1  common     vbn       src1   vss sg13_lv_nmos w=4u   l=0.3u  ng=1 as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XRT1  src1       sw1       vss rppd w=2u l=5u
* Sleep switch under the replica, so that the tail turns off with its gate
* still on vbn. 16 um: about 40 ohm against the replica's 0.7 kohm.
XNT1W sw1        awake     vss    vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.4p ad=3.2p ps=33.2u pd=24.8u

* ----------------------------------------------------------------------------
* Envelope gain stage
* ----------------------------------------------------------------------------
* Pair on rect_out and gate_ref (the quiet copy of bias), gain 2.3. The
* 1.5 kohm source resistors keep the ff_cold envelope, four times the ss_hot
* one, inside its range.
XNGA  stage_top  rect_out  deg_a  vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XNGB  gain_out   gate_ref  deg_b  vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XRDA  deg_a      tail2_top vss rppd w=1u l=5.6u
XRDB  deg_b      tail2_top vss rppd w=1u l=5.6u
XNT2S tail2_top  awake     tail2  vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNT2  tail2      vbn       src2   vss sg13_lv_nmos w=4u l=0.3u  ng=1 as=1.2p  ad=1.2p  ps=8.6u   pd=8.6u
XRT2  src2       vss       vss rppd w=2u l=5u
* Supply switch, 20 mV drop: without it stage 2 would feed the sleeping output
XPST  stage_top  asleep    vdd    vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 14 kohm: 0.45 V drop at the ss corners
XRGO  stage_top  gain_out  vss rppd w=0.5u l=27.3u
* 50 fF: RF filter before the follower; more would slow the settling
XCGO  gain_out   vss       cap_cmim w=5.77u l=5.77u
XNGR  gain_out   asleep    vss    vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Output follower and reset switch
* ----------------------------------------------------------------------------
* Two fingers: vdet carries about 2.5 pF of comparator gate, and the hold
* capacitor while tracking
XNOF  vdd        gain_out  vdet   vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XNT3S vdet       awake     tail3  vss sg13_lv_nmos w=8u  l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* Four copies of M3, 200 uA, so vdet follows a new level within the
* 10 ns track phase against 6 pF of hold and filter capacitance
XNT3  tail3      vbn       src3   vss sg13_lv_nmos w=16u l=0.3u  ng=4 as=4.4p  ad=3.2p  ps=33.2u  pd=24.8u
XRT3  src3       vss       vss rppd w=8u l=5u
* Idle: vdet is held at vss
XNRS  vdet       asleep    vss    vss sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_tank      tank      vss 5f
Cw_gate_sig  gate_sig  vss 2f
Cw_gate_ref  gate_ref  vss 2f
Cw_common    common    vss 5f
Cw_bias      bias      vss 5f
Cw_rect_out  rect_out  vss 3f
Cw_gain_out  gain_out  vss 3f
Cw_vdet      vdet      vss 10f
Cw_awake     awake     vss 5f
.ends dulna_detector
