* loops: loop gain of far_core's four local loops
* ============================================================================
* loops.sp                   local loops broken by probes, 100 Hz-10 GHz
* ============================================================================
.include benches/inc/core_rig.cir

* ---- the probed copy's drive: own bias and DAC, pins xc, yc through 1 kOhm ---
* the DAC takes the code from the rig's buffers d0..d5, dh
Ibiasc vddl nibc dc 1u
Ribc   nibc ibiasc 10k
Xbiasc ibiasc ibdacc ibcc ibmc ibnlc vdd 0 far_bias
* a diode stands for far_null's reference, the next stage of IBN_NULL (0.1 uA)
Xlnlc ibnlc ibnlc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xlmc  ibmc  ibmc  0 0 sky130_fd_pr__nfet_01v8 w=1   l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DAC and pins
Xdacc d0 d1 d2 d3 d4 d5 dh ibdacc ioac iobc vdd 0 far_dac
Exc   xsc cm sw 0 0.5
Eyc   ysc cm sw 0 -0.5
Rxc   xsc xc 1k
Ryc   ysc yc 1k

* ---- the probed copy of far_core ---------------------------------------------
* Keep it equal to cells/far_core.spice, instance for instance; only DF and MFB of each half are
* on their own nodes, the r sides of the probes.
XQSQ xc yc f_sa f_sb ibcc vdd 0 far_squarer
XQSA f_sa r_sa ioac dta f_aa r_aa goa ibcc vdd 0 far_sqrt
XQSB f_sb r_sb iobc dtb f_ab r_ab gob ibcc vdd 0 far_sqrt
XQCP f_aa goa f_ab gob dta dtb xc yc vcn vcp vdd 0 far_cpass
* bias diode and cascode gates, as in far_core
XQNBA  ibcc ibcc 0   0   sky130_fd_pr__nfet_01v8 w=5   l=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
XQNBB  ibcc ibcc 0   0   sky130_fd_pr__nfet_01v8 w=5   l=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
XQNVP  vcp  ibcc 0   0   sky130_fd_pr__nfet_01v8 w=5   l=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
XQPVP  vcp  vcp  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=8  ad=0.29 as=0.29 pd=2.58  ps=2.58
XQPVN  vcn  vcp  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=8  ad=0.29 as=0.29 pd=2.58  ps=2.58
XQNVN1 vcn  vcn  0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=13 ad=0.15 as=0.15 pd=1.58  ps=1.58

* ---- probes: Middlebrook's double injection, in Tian's form ------------------
* sa, sb: follower loops of far_sqrt A, B, broken between DIN (f) and DF (r)
* aa, ab: averager loops of far_fgavg A, B, broken between M (f) and MFB (r)
* V from f to r, I into f; 0 V and 0 A at DC, so an idle probe leaves its loop closed
Vpsa f_sa r_sa dc 0 ac 0
Ipsa 0    f_sa dc 0 ac 0
Vpsb f_sb r_sb dc 0 ac 0
Ipsb 0    f_sb dc 0 ac 0
Vpaa f_aa r_aa dc 0 ac 0
Ipaa 0    f_aa dc 0 ac 0
Vpab f_ab r_ab dc 0 ac 0
Ipab 0    f_ab dc 0 ac 0

.control
set num_threads=1
source benches/inc/find_code.ctl
echo "code = $&code"
echo "r_bisect_kohm = $&rk"

* ---- the copy must carry the real core's current, at v = +150 mV -------------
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

* ---- each loop at v = 0, +150, -150 mV: Tv = -V(f)/V(r), Ti = 1/I(probe) - 1 ---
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
    * 1 V in series at the break
    alter vp$lp ac = 1
    alter ip$lp ac = 0
    ac dec 20 100 10e9
    let tv = -v(f_$lp)/v(r_$lp)
    wrdata {$lp}_{$tag}_tv.txt tv
    * 1 A into the f side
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
