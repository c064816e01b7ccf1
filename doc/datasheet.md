# far: 200 kOhm self-calibrating floating active resistor

## 1 Description

far is a two-terminal resistor of 200 kOhm between pins X and Y for the continuous-time filters of
ECG and bioimpedance front ends on SKY130. It replaces a poly resistor of the same value, is linear
over ±200 mV at 0.9 V common mode, and works from 1.62 to 1.98 V and 0 to 70 C. A squarer and two
square-root halves linearise the core by complementary functions (C. Popa, "Improved Linearity Active
Resistor with Negative Equivalent Resistance", 2006), so that R = 1/sqrt(K·IO), with K set by the
squarer and IO by a 6-bit current DAC. At every power-up a search first nulls the core's offset, then
sets the DAC's code so that the resistor's current at ±200 mV equals a 1.0 uA reference. A pin NEG
turns the trimmed resistor into −200 kOhm.

The core (squarer, square-root halves, current pass) is drawn in Magic from the kit's device
generators. Every figure on this page names the run that made it and whether the core in that run
was the schematic, the extracted layout, or the model. Unless a row names another run, figures come
from the sign-off run `signoff run signoff/far.toml` (and `signoff/far_core.toml` for the core alone)
of @@RUN@@ in a fresh clone by `.ci/run`. The sign-off tool labels far.toml's rows "on the schematic"
because that configuration is of kind models; the decks of those runs include far_core's extraction,
and this page names the extracted core wherever the deck used it. Corners are tt_1v80_27C,
ss_1v62_0C, ss_1v62_70C and ff_1v98_0C.

## 2 Pins

The pins of far_top are listed in the following table.

| pin | direction | level | function |
|---|---|---|---|
| X, Y | analog | 0.8-1.0 V each | the resistor; ±200 mV at 0.9 V common mode; current flows X to Y when VX > VY (NEG = 0) |
| IBIAS | current in | 1.0 uA ±14% | the chip's bias; the DAC's range and the null's step scale with it |
| IREF | current in | 1.0 uA | the trim reference: trimmed R = (VTRIM_HI − VTRIM_LO) / IREF |
| VTRIM_HI, VTRIM_LO | in | 1.0 V, 0.8 V | bench levels, used only during trim (1 mV of their difference is 0.5% of R) |
| CLK | in | 1 MHz CMOS | the search's clock |
| EN | in | CMOS | low: the search is reset and X, Y are released at once; rising: trim (low while VDD ramps and for 2 CLK after) |
| NEG | in | CMOS | high: R = −200 kOhm once DONE is high; the trim always runs in the positive mode |
| DONE, SAT | out | CMOS | DONE: trim finished; SAT: the null, a search or the trimmed code ended at 0 or 63 |
| CODE[5:0] | out | CMOS | the trimmed code of the resistor's DAC |
| NULL[5:0] | out | CMOS | the offset null's code (for test and the model) |
| VDD, VSS | supply | 1.62-1.98 V | one supply |

The ports of each block and the trim steering are in `doc/ports.md`.

## 3 Operation

### 3.1 The resistor

The squarer (an nfet_01v8_lvt pair with its gates at X and Y) gives IOUT_A,B = (β/2)(Vb ± v/2)².
Each square-root half turns its squarer current and IO into a current whose square root adds, and the
current-pass stage takes the difference of the halves, IXY = 2·sqrt(IO)·(sqrt(IOUT_A) −
sqrt(IOUT_B)) = sqrt(2β·IO)·v. IXY flows into X and out of Y. The squarer's gates only sense the pins;
the current leaves the core at separate high-impedance outputs XO and YO, so the switches that join
the outputs to the pins add no error. IO comes from far_dac: IO = IO_nom·(38 + code + DH/2)/63 for
each half, with IO_nom set by IBIAS, and the half step DH on after the trim. far_null adds a floating
correction current (31.5 − NULL)·u at XO and YO, u = IBIAS/80.

### 3.2 Power-up trim

During trim (EN high, DONE low) the pins are cut from the core: the bench levels drive only the
squarer's gates, so the filter around X and Y may stay connected (trim.sp carries 1 nF on each pin,
and the negative mode's bench a resistor across them). The search runs on a 1 MHz CLK. EN low resets
every flop asynchronously (CODE = NULL = 100000, DONE = SAT = 0). EN is released through two flops on
the ungated CLK, then the steps below follow. Each of the three searches takes one cycle a bit, MSB
first: the trial code is set at a rising CLK edge, the comparator's latch evaluates at the falling
edge 0.5 us later, and the decision is read at the next rising edge.

| step | cycles | state | decision |
|---|---|---|---|
| sync | 2 | EN released | |
| wait | 8 | NULLING = 1, CODE = NULL = 100000 | |
| null search | 6 | v = 0 at the gates, YO against the pedestal | CMP = 1 keeps the null bit (a higher NULL sinks more at YO) |
| swap | 2 | NULLING = 0, NULL held | |
| search + | 6 | PH = 0: X's gate at VTRIM_HI, Y's at VTRIM_LO | CMP = 1 clears the code bit (R low, too much IO) |
| swap | 2 | PH = 1, CODE = 100000 | |
| search − | 6 | PH = 1, levels swapped | CMP = 1 keeps the code bit |
| done | | CODE = (c+ + c− + 1) >> 1, DONE = 1, TRIM = 0 | |

Both searches compare the current of YO against IREF, with matched pedestals on both comparator
inputs. What the null leaves and the comparator's offset move the two searches apart and cancel in
the mean, as long as both stay inside the DAC's range. DONE rises at the 32nd rising edge after EN
(31.0 us). SAT is 1 when the null, either search or the mean ends at 0 or 63. NULL and CODE hold until
EN falls. The resistance holds at the temperature where the trim ran.

### 3.3 Negative-resistance mode

@@NEG_OPERATION@@

## 4 Electrical characteristics

The following table gives each figure's least, typical (tt_1v80_27C) and greatest value over the four
corners, its limit, the bench that made it and whether the core in it was the schematic, the
extracted layout or the model.

@@CHAR_TABLE@@

The stretch rows (noise, linearity over ±300 mV) are printed and gate nothing.

## 5 Trim under mismatch

The mismatch row runs 30 fixed-seed samples at ss_1v62_70C (mc_trim). Each sample's trim is predicted
from DC tables of the whole trim path (far_bias, far_dac, far_null, the extracted far_core,
far_trimsw and far_cmp in one circuit): the null's table at v = 0, both searches' tables after the
null, and the comparator's thresholds from strobed transients, with meas/search.py emulating
rtl/far_sar.sv. The following table summarises the samples.

@@MC_TABLE@@

@@MC_TEXT@@

![R after trim, 30 mismatch samples at ss_1v62_70C](img/mismatch_r.png)

@@YIELD@@

## 6 Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise of
this clocked circuit is an estimate from .noise with the code static, at the code that trims each
corner. The output is the short-circuit current noise at X with Y at AC ground.

@@NOISE@@

## 7 The model

@@MODEL@@

## 8 Negative-resistance mode

@@NEG@@

## 9 Search logic

@@LOGIC@@

## 10 The drawn core

far_core is drawn by `layout/far_core.tcl` (Magic, the kit's device generators, explicit wires): the
squarer pair as common-centroid units in an isolated p-well, the translinear units and their copies
in common-centroid rows with dummies, the averager quads common-centroid, mirror pairs
interdigitated, guard rings around each row. The core measures 100.8 x 120.1 um (12,113 um²). DRC and
LVS are clean in `signoff run signoff/far_core.toml`, and the extraction adds 1.13 pF of wiring
capacitance in all.

![far_core, drawn](img/far_core_layout.png)

## 11 Curves

The plots are written by `tools/plots.py` from the sign-off run's folders (`make plots`). Above
about 10 MHz the admittance is the pins' own capacitance, not the resistor.

![Deviation from the best-fit line at the trimmed code, four corners](img/linearity.png)

![Admittance of the core at tt_1v80_27C, biases 0 and ±150 mV](img/admittance.png)

![The whole IP's current after its power-up trim, four corners](img/trimmed.png)

## 12 Verification

@@BENCHES@@
