* loop_probe: the loop probe of benches/loops.sp on a known loop
* ============================================================================
* loop_probe.sp              probe against a classically opened loop
* ============================================================================

* ---- supply, input and bias --------------------------------------------------
Vdd vdd 0 {vdd}
Vin inp 0 0.8
Ib  vdd nb dc 2u
* bias diode and mirrors: nfet_01v8 W=2 L=1 at 2 uA; the tails copy it 1:1, the follower sinks 1:2
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- the loop, broken by two probes ------------------------------------------
* A five-transistor OTA as a unity-gain buffer through an NMOS source follower: o (200 fF MIM, the
* dominant pole) -> MF -> s (200 fF MIM, the second pole near the unity-gain frequency, so the phase
* margin sits near 50 deg, where an error shows) -> the OTA's inverting gate -> o.
* "gate" probe between o (f_gate) and MF's gate (r_gate): a high-impedance driver into a gate.
* "out" probe between MF's source (f_out) and the 200 fF plus the OTA's gate (r_out): a
* low-impedance driver into a heavy load, where the voltage ratio alone is far off.
XT  c nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1 d1 inp c 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 f_gate r_out c 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 f_gate d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCO f_gate 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMF vdd r_gate f_out 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS f_out nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS r_out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Vpgate f_gate r_gate dc 0 ac 0
Ipgate 0 f_gate dc 0 ac 0
Vpout f_out r_out dc 0 ac 0
Ipout 0 f_out dc 0 ac 0

* ---- reference: a second copy opened the classical way at MF's gate ----------
* on its own bias diode; a 1 GH inductor closes the break at DC, 1 GF couples the test voltage in,
* T_ref = -V(o2)/V(og2)
Ib2  vdd nb2 dc 2u
XNB2 nb2 nb2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2  c2 nb2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 d12 inp c2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM22 o2 s2 c2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP12 d12 d12 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP22 o2 d12 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCO2 o2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMF2 vdd og2 s2 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 s2 nb2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS2 s2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Lbrk o2 og2 1G
Cinj og2 inj 1G
Vinj inj 0 dc 0 ac 0
* replica of MF's gate load on o2: a follower with its own 200 fF and a dummy of the OTA's inverting
* gate, whose source a 1 uA sink holds near the tail's potential
XMF3 vdd o2 s3 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 s3 nb2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS3 s3 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XM23 vdd s3 c3 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3  c3 nb2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
* Post script: python3 -m meas.loops --loops gate,out --biases 0 --ref ref, which fails unless both
* probes' phase margins lie within 1 deg of the reference's. Run as a bench of a dev configuration.
op
let dv = 1000*abs(v(f_gate) - v(o2))
echo "ref_dvo_mv = $&dv"
if dv > 1
  echo "loop_probe: the reference copy's operating point differs"
  quit 1
end
foreach lp gate out
  alter vp$lp ac = 1
  alter ip$lp ac = 0
  ac dec 20 100 10e9
  let tv = -v(f_$lp)/v(r_$lp)
  wrdata {$lp}_0_tv.txt tv
  alter vp$lp ac = 0
  alter ip$lp ac = 1
  ac dec 20 100 10e9
  let ti = 1/i(vp$lp) - 1
  wrdata {$lp}_0_ti.txt ti
  alter ip$lp ac = 0
end
alter vinj ac = 1
ac dec 20 100 10e9
let t = -v(o2)/v(og2)
wrdata ref_0_t.txt t
.endc
.end
