# far: datasheet (second cut)

far is a self-calibrating 200 kOhm floating active resistor on SKY130 for ECG and bioimpedance
filters. Its core (squarer, two square-root halves, current pass) is drawn, and every row that the
specification holds on the core is simulated from the core's extracted layout, with the other blocks
as schematics (kit transistors with junction areas and wire-load estimates). Unless a row names
another run, figures come from the sign-off run `signoff run signoff/far.toml` (and
`signoff/far_core.toml` for the core alone) of 2026-12-25 (in a fresh clone, by `.ci/run`) on 8 cores. Corners: tt_1v80_27C,
ss_1v62_0C, ss_1v62_70C, ff_1v98_0C. The sign-off tool's own table labels far.toml's rows "on the
schematic" (that configuration is of kind models); the decks of those runs include far_core's
extraction, so this page names the extracted core where the deck used it.

## 1. Pins

The pins of far_top are listed in the following table.

| pin | direction | level | function |
|---|---|---|---|
| X, Y | analog | 0.8-1.0 V each | the resistor; +-200 mV at 0.9 V common mode; current flows X to Y when VX > VY |
| IBIAS | current in | 1.0 uA +-14% | the chip's bias (the DAC's range and the null's step scale with it) |
| IREF | current in | 1.0 uA | the trim reference: trimmed R = (VTRIM_HI - VTRIM_LO) / IREF |
| VTRIM_HI, VTRIM_LO | in | 1.0 V, 0.8 V | bench levels, used only during trim (1 mV of their difference is 0.5% of R) |
| CLK | in | 1 MHz CMOS | the search's clock |
| EN | in | CMOS | low: the search is reset, X and Y released at once; rising: trim (low while VDD ramps and for 2 CLK after) |
| DONE, SAT | out | CMOS | DONE: trim finished; SAT: the null, a search or the trimmed code ended at 0 or 63 |
| CODE[5:0] | out | CMOS | the trimmed code of the resistor's DAC |
| NULL[5:0] | out | CMOS | the offset null's code (for test and the model) |
| VDD, VSS | supply | 1.62-1.98 V | one supply |

During trim (EN high, DONE low) the pins are cut from the core: the bench levels drive only the
squarer's gates, so the filter around X and Y may stay connected (trim.sp carries 1 nF on each pin).

## 2. Characteristics

The following table gives each figure's least, typical (tt_1v80_27C) and greatest value over the four
corners, its limit, the bench that made it and whether the core in it was the schematic or the
extracted layout.

| parameter | condition | min | typ | max | limit | bench, core |
|---|---|---|---|---|---|---|
| R after trim | every corner, +-200 mV best fit at the pins | 199.2 | 200.3 | 200.8 | 194-206 kOhm | trim.sp, extracted |
| R after trim, IBIAS at 0.86 / 1.14 uA | ss_1v62_70C, ff_1v98_0C | 199.4 | | 200.9 | 194-206 kOhm | trim.sp, extracted |
| time from EN to DONE | CLK 1 MHz | 31.0 | 31.0 | 31.0 | 40 us | trim.sp, extracted |
| supply current after trim | tt | | 29.3 | | 30 uA | trim.sp, extracted |
| start-up of the bias | from a 10 us ramp, to 1% | 3.0 | 3.8 | 4.9 | 10 us | startup.sp, extracted |
| linearity, +-200 mV | at the trimmed code | 0.30 | 0.44 | 0.45 | 1% of full scale | core_dc.sp, extracted |
| linearity of the core alone | IO for 200 kOhm from the bench | 0.31 | 0.44 | 0.45 | 1% of full scale | core_alone.sp, extracted |
| linearity, +-300 mV (stretch) | at the trimmed code | 0.32 | 0.32 | 0.96 | 1% of full scale | core_dc.sp, extracted |
| admittance flatness to 200 kHz | 0, +-150 mV | 0.021 | 0.023 | 0.027 | 1 dB | core_ac.sp, extracted |
| 1 dB frequency of the admittance | worst bias | 1.18 | 1.29 | 1.34 | MHz | core_ac.sp, extracted |
| phase margin on 1 pF | worst bias | 61.7 | 66.0 | 67.9 | 60 deg | core_ac.sp, extracted |
| local loops' phase margin | followers, averagers | 63.2 | 65.2 | 65.7 | 60 deg | loops.sp, schematic copy |
| least saturation margin in the core | 0 and +-200 mV | 55.2 | 69.9 | 92.7 | 50 mV | core_dc.sp, extracted |
| output current noise at 1 kHz (stretch) | tt, code static, .noise estimate | | 12.2 | | 1.5 pA/rtHz | noise.sp, extracted |
| model against transistors | same code | 0.28 | 0.36 | 0.43 | 1% | model, extracted |
| DAC settling to a quarter step | worst code change | 0.057 | 0.062 | 0.072 | 0.4 us | dac.sp, schematic |
| null step u | IBIAS 1.0 uA | 12.44 | 12.48 | 12.49 | 11.25-13.75 nA | null.sp, schematic |
| null range | codes 0 and 63 | 391.9 | 393.0 | 393.4 | 354-433 nA | null.sp, schematic |
| null supply current | code 32, with its bias | 0.965 | 0.968 | 0.969 | 1 uA | null.sp, schematic |
| trim within +-4% under mismatch | ss_1v62_70C, 30 samples | | 0.933 | | 0.966 | mc_trim, extracted |

The stretch rows (noise, linearity over +-300 mV) are printed and gate nothing. The noise is an
estimate from .noise with the code static: ngspice has no periodic noise analysis.

## 3. Trim under mismatch

The specification's mismatch row runs 30 fixed-seed samples at ss_1v62_70C. Each sample's trim is
predicted from DC tables of the whole trim path (far_bias, far_dac, far_null, the extracted far_core,
far_trimsw and far_cmp in one circuit): the null's table at v = 0, both searches' tables after the
null, and the comparator's thresholds from strobed transients (benches/mc_trim, meas/search.py emulating
rtl/far_sar.sv). The following table summarises the samples.

| figure | mean | sigma | min | max |
|---|---|---|---|---|
| untrimmed R at code 32 (kOhm) | 222 | 8.6 | 204.5 | 234.5 |
| untrimmed offset at v = 0, code 32 (nA) | -37 | 145 | -392 | 205 |
| offset after the null, code 32 (nA) | 25 | 104 | -223 | 236 |
| offset after trim at v = 0 (nA) | 21 | 104 | -224 | 230 |
| R after trim (kOhm) | 200.0 | 4.1 | 192.1 | 209.4 |
| linearity after trim (% FS) | 1.07 | 0.45 | 0.22 | 2.42 |
| least saturation margin at +-200 mV (mV) | 86 | 7 | 66 | 96 |

28 of 30 samples trim within +-4% with a linearity under 2%, against the specification's 29; the
row is listed in `signoff/pending`. Sample 9 misses on linearity (2.42%) and sample 18 on R (+4.7%).
The offset after trim is about 21 mV sigma at the terminals (5 uS), against the specification's aim
of 2 mV: the null reads YO, which both searches read, and does not see the X side's own copies and
mirrors. In 13 samples one search ends at code 63 and SAT is raised, although R lies within +-4% in 12
of them: the slow hot corner trims at codes 33-61 under mismatch, near the top of the DAC's range.

## 4. The core's layout

far_core is drawn by layout/far_core.tcl (Magic, the kit's device generators, explicit wires): the
squarer pair as common-centroid units in an isolated p-well, the translinear units and their copies in
common-centroid rows with dummies, the averager quads common-centroid, mirror pairs interdigitated,
guard rings around each row. The core measures 100.8 x 120.1 um (12,113 um2); DRC and LVS are clean (`signoff run signoff/far_core.toml`), and its extraction adds 1.13 pF of wiring capacitance in all.

![far_core, drawn](img/far_core_layout.png)

## 5. Curves

![Deviation from the best-fit line at the trimmed code, four corners](img/linearity.png)

![Admittance of the core at tt_1v80_27C, biases 0 and +-150 mV](img/admittance.png)

![The whole IP's current after its power-up trim, four corners](img/trimmed.png)

The plots are written by `tools/plots.py` from the sign-off run's folders (`make plots`). Above about
10 MHz the admittance is the pins' own capacitance, not the resistor.

## 6. How it trims

At EN's rise the search waits 10 cycles (two synchronise EN), then nulls the core's offset: with both
squarer gates at VTRIM_HI (v = 0), a 6-bit search sets far_null's floating current so that the
current YO delivers matches the comparator's pedestal. Then two 6-bit searches run, with X's gate at
VTRIM_HI and Y's at VTRIM_LO, then swapped, the comparator judging the current of YO in both against
IREF (with matched pedestals on both inputs), and CODE = (c+ + c- + 1) >> 1. Each search takes one
cycle a bit: the code is set at CLK's rise and the comparator strobed at its fall. What the null leaves
and the comparator's offset move the two searches apart and cancel in the mean, as long as both stay
inside the DAC's range. The DAC adds half a step after DONE. DONE rises 31 us after EN. Resistance holds
at the temperature where the trim ran.
