* noise: output current noise of far_core at the trimmed code
* ============================================================================
* noise.sp                   core output current noise, .noise
* ============================================================================
* The code is static (find_code.ctl leaves it applied): an estimate for a clocked circuit. The
* sparse solver, because KLU's .noise is broken.
.include benches/inc/core_rig.cir
.options sparse
* ---- outputs ----------------------------------------------------------------
* short-circuit current of X behind 1 kOhm, 1 V per A
Hn nout 0 Vax 1
* a plain 200 kOhm, read the same way
Vr200 r200 0 0
R200 r200 0 200k
Hr nr200 0 Vr200 1

* ---- analysis -----------------------------------------------------------------
.control
set num_threads=1
set filetype=ascii
let in1k = -1
let in100k = -1
let ir200 = -1
let kf = 0
source benches/inc/find_code.ctl
echo "code = $&code"
alter vsw ac = 1
noise v(nout) vsw dec 20 10 1meg 1
* spectral densities: the plot before the integrated one
setplot previous
write noise_dens.raw
source benches/inc/noise_at.ctl
* the plain 200 kOhm
noise v(nr200) vsw dec 1 1e3 1e4
setplot previous
let ir200[0] = onoise_spectrum[0]*1e12
if in1k <= 0 or in100k <= 0 or ir200 <= 0
  echo "error: a noise figure was not measured"
  quit 1
end
echo "in_pa_rthz = $&in1k"
echo "in_thermal_pa_rthz = $&in100k"
echo "r200_pa_rthz = $&ir200"
quit 0
.endc
.end
