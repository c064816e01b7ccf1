* loops: loop gain and phase margin of far_core's local feedback loops, broken by probes
* The core_rig (benches/inc/core_rig.cir) drives the real far_core; find_code.ctl bisects its code, which
* the shared code buffers d0..d5 (and dh) then apply to a second DAC. That DAC, a second far_bias and two
* pins through 1 kOhm driven from the same Vsw drive a copy of the core built from its blocks as far_core
* builds it, with each of the four local loops passing through a probe:
*   sa, sb: far_sqrt A, B follower-driven mirror, DIN -> MF -> GP -> MPI -> DIN, broken between DIN and DF
*   aa, ab: far_fgavg A, B averager, M -> MM1/MM2 -> PD -> MPM -> M, broken between M and MFB
* Each probe is a 0 V source from the loop's driven node (f side) to its break port (r side) and a current
* source into the f side (Middlebrook's double injection, in Tian's form). At biases v = 0, +150 and
* -150 mV and for one loop at a time (the other probes stay at 0 V, 0 A: their loops closed), run 1 injects
* 1 V in series: Tv = -V(f)/V(r); run 2 injects 1 A: Ti = 1/I(probe) - 1. The post script (meas/loops.py)
* forms T = (Tv Ti - 1)/(Tv + Ti + 2) and prints each loop's phase margin and gain margin (worst bias),
* and loop_pm_deg, the worst phase margin of the four.
.include benches/inc/core_rig.cir

* ---- the probed copy's drive: own bias and DAC (code from the rig's buffers), pins xc, yc through 1 kOhm
Ibiasc vddl nibc dc 1u
Ribc   nibc ibiasc 10k
Xbiasc ibiasc ibdacc ibcc ibmc ibnlc vdd 0 far_bias
* a diode stands for far_null's reference, the next stage of IBN_NULL (0.1 uA)
Xlnlc ibnlc ibnlc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xlmc ibmc ibmc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdacc d0 d1 d2 d3 d4 d5 dh ibdacc ioac iobc vdd 0 far_dac
Exc xsc cm sw 0 0.5
Eyc ysc cm sw 0 -0.5
Rxc xsc xc 1k
Ryc ysc yc 1k

* ---- the probed copy: mirrors cells/far_core.spice (same instances and bias devices; keep it equal),
* with DF and MFB of each half on their own nodes
XQSQ xc yc f_sa f_sb ibcc vdd 0 far_squarer
XQSA f_sa r_sa ioac dta f_aa r_aa goa ibcc vdd 0 far_sqrt
XQSB f_sb r_sb iobc dtb f_ab r_ab gob ibcc vdd 0 far_sqrt
XQCP f_aa goa f_ab gob dta dtb xc yc vcn vcp vdd 0 far_cpass
XQNBA ibcc ibcc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQNBB ibcc ibcc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQNVP vcp ibcc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQPVP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQPVN vcn vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQNVN1 vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=13 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- probes: V from f to r (0 V at DC), I into f (0 A at DC)
Vpsa f_sa r_sa dc 0 ac 0
Ipsa 0 f_sa dc 0 ac 0
Vpsb f_sb r_sb dc 0 ac 0
Ipsb 0 f_sb dc 0 ac 0
Vpaa f_aa r_aa dc 0 ac 0
Ipaa 0 f_aa dc 0 ac 0
Vpab f_ab r_ab dc 0 ac 0
Ipab 0 f_ab dc 0 ac 0

.control
set num_threads=1
source benches/inc/find_code.ctl
echo "code = $&code"
echo "r_bisect_kohm = $&rk"
* the copy's operating point must be the real core's: compare the pins' currents at v = +150 mV
alter vsw dc = 0.15
op
let ixr = i(vax)
let ixc = (v(xsc) - v(xc))/1000
let dix_pct = 100*abs(ixc - ixr)/abs(ixr)
echo "copy_dix_pct = $&dix_pct"
if dix_pct > 0.1
  echo "loops: the probed copy does not carry the real core's current"
  quit 1
end
foreach vb 0 0.15 -0.15
  alter vsw dc = $vb
  if $vb = 0
    set tag = 0
  end
  if $vb = 0.15
    set tag = p150
  end
  if $vb = -0.15
    set tag = m150
  end
  foreach lp sa sb aa ab
    * run 1: 1 V in series at the break
    alter vp$lp ac = 1
    alter ip$lp ac = 0
    ac dec 20 100 10e9
    let tv = -v(f_$lp)/v(r_$lp)
    wrdata {$lp}_{$tag}_tv.txt tv
    * run 2: 1 A into the f side
    alter vp$lp ac = 0
    alter ip$lp ac = 1
    ac dec 20 100 10e9
    let ti = 1/i(vp$lp) - 1
    wrdata {$lp}_{$tag}_ti.txt ti
    alter ip$lp ac = 0
  end
end
.endc
.end
