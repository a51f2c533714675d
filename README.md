# lovat-sigma

A second-order, single-bit, switched-capacitor delta-sigma modulator on IHP SG13G2 for a bridge-sensor
channel. It samples at 2.048 MHz with an oversampling ratio of 128 (an 8 kHz band), runs from 3.0 to
3.6 V analog and 1.08 to 1.32 V logic over -40 to 125 C, and is built for 78 dB SNDR. The loop is
Boser-Wooley with two delaying integrators around fully differential folded-cascode OTAs in sg13_hv
devices, with switched-capacitor common-mode feedback and cap_cmim units under bottom-plate sampling.
A StrongARM comparator and SR latch quantize, and a thick-oxide inverter on the 1.2 V rail drives the
bit stream. OTA1's input pair and folding sinks are sized from an offset budget by Pelgrom's law, four
repeated instances a device, so that the offset of the channel is designed in rather than trimmed.

```
           TEST                            VREFP VREFN
            |                                  |    |
 INP ---[input switch]--[integrator 1]--[integrator 2]--[comparator]--[output inverter]-- DOUT (DVDD)
 INN ---[  to VCM     ]      ^   ota1        ^   ota2        |  SR latch
                             |               |               D
 VCM ------------------------+---- DAC: phase 2 and D selects VREFP or VREFN
 CLK ---[clock generator]--- phase 1, phase 2, early phases, complements, retimed reset
 IREF --[bias]--- OTA biases, CMFB level, VCMI (about AVDD/3)
```

## Results

Every figure below is from a schematic simulation in ngspice with the PDK's models, estimated wire
loads and the PDK's computed junction areas. All come from the `signoff run signoff/modulator.toml` that
`.ci/run` made in a clean clone of this repository at commit 2be7629, which ended SIGNOFF OPEN; the
commits after it change documents only. After a run, the values
of every corner are in `build/signoff/modulator/spec/values.csv`. No block is drawn yet, so no figure
is extracted, and the model does not exist yet.

| Row | Limit | Figure | Corner | Netlist | Run |
|---|---|---|---|---|---|
| ota1_gain, OTA1 DC gain over plus and minus 0.7 V of X1 | at least 60 dB | 84.9 dB (84.9 to 88.9) | ss_hot | schematic | `ota1_dc` |
| integrator1_pm, worse of the two phases | at least 55 deg | 85.4 deg (85.4 to 94.1) | ff_cold | schematic | `integrator1_loop` |
| integrator2_pm, worse of the two phases | at least 55 deg | 88.1 deg (88.1 to 92.6) | ff_cold | schematic | `integrator2_loop` |
| cmfb_start, CM error 20 us after power-up | at most 50 mV | 16.4 mV (8.2 to 16.4) | ff_cold | schematic | `integrator_start` |
| integrator1_settle, 0.5 V step to 0.1 % | at most 220 ns | 90.9 ns (66.5 to 90.9) | ss_hot | schematic | `integrator1_settle` |
| ota1_offset, sigma of 50 samples | at most 1.5 mV | 0.74 mV | tt | schematic | `ota1_dc` |
| ota1_offset_extracted (stretch) | at most 1.0 mV | not extracted (0.74 mV on the schematic) | tt | schematic | `ota1_dc` |
| ones_count, 128 cycles at 0.5 V | 93 to 99 | 96 at every corner | all four | schematic | `modulator_dc` |
| function_typical, count error at -0.6 V and with TEST | at most 3 | 0 at -0.6 V (26 ones) and 0 with TEST (64 ones) | tt | schematic | `modulator_transfer` |
| power, AVDD and DVDD | at most 2.3 mW | 0.888 mW (0.785 to 0.999 over the corners) | tt | schematic | `modulator_dc` |
| ota1_gain_span, project row | at least 0.69 V | 0.6995 V (0.6995 to 0.6998) | ss_cold | schematic | `ota1_dc` |
| clock_gap, project row | 3 to 8 ns | 3.35 ns (3.35 to 5.45) | ff_cold | schematic | `integrator1_settle` |
| sndr, sfdr (stretch), model_match | see the specification | not built | | | |
| logic_bench, logic_reset, logic_routed, logic_setup, logic_hold | see the specification | not built | | | |

The figure is the worst over the corners tt, ss_hot, ss_cold and ff_cold, with the range in
parentheses. The offset sigma comes from 50 fixed-seed mismatch samples at tt. Further figures that the
benches print at every corner include the OTA1 input and output common mode in the running integrator
(1.07 to 1.22 V and 1.507 to 1.516 V), the crossover of each loop (12 to 49 MHz) and the settling
overshoot (0 to 4.0 %). The sign-off run also plants the fault `ota1_short_top_sources` (OTA1's top
sources drawn at the minimum length) in a copy of the project, and the ota1_gain row catches it.

Rows that are not met, and parts that are not built, are listed in `signoff/pending`, which the test
command prints.

## Use

Two commands, from the repository root:

| Command | What it does |
|---|---|
| `make sim` | Runs the modulator for 128 cycles from reset at 0.5 V differential in, at the typical corner, and prints its ones count and power |
| `make test` | The CI command: unit tests of the measurements, then `signoff run signoff/modulator.toml` |

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice
45 and the IHP SG13G2 PDK under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Ports

| Port | Direction | Rail | Function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.08 to 1.32 V | output inverter supply |
| VSS | ground | 0 V | common ground |
| INP, INN | input | analog | signal around VCM, plus or minus 1 V differential full scale |
| VCM | input | analog | 1.5 V common mode |
| VREFP, VREFN | input | analog | 2.0 V and 1.0 V |
| IREF | input | analog | 10 uA into the pin from a source on AVDD |
| CLK | input | AVDD | 2.048 MHz sampling clock, phase 1 while high |
| RST | input | AVDD | high resets the integrators and holds D low |
| TEST | input | AVDD | high converts zero |
| DOUT | output | DVDD | bit stream, one bit a cycle |

## Design notes

- The integrators leave reset at the first rising CLK edge after RST falls, and the SR latch holds D low
  through the following phase 2, so the first counted decision sees X2 = 0.5 V. From reset the ideal
  loop counts 96 ones in 128 cycles at 0.5 V, 26 at -0.6 V and 64 with TEST.
- Cs1/Ci1 is 0.25 (4 and 16 units of 250 fF), and integrator 2 takes X1 through 2 units and the
  reference through 1 unit on Ci2 of 2 units, so X1 swings half as far as in the classic loop.
- The OTA inputs sit at VCMI, about AVDD/3, because the PMOS input pair has no headroom at 1.5 V at
  3.0 V and -40 C. The outputs sit at VCM.
- Every bench feeds its signals, references and clock through 100 Ohm with 2 ns edges. The transient
  benches ramp all sources up with AVDD from zero, because the clock generator's latches have no unique
  operating point, and release RST about five cycles after the ramp.

The design review is in `doc/design_review.rst`, and the design failures met so far, with their causes
and fixes, are in `doc/failures.rst`.

## Benches and run times

Core-minutes are ngspice's user CPU time under `/usr/bin/time` for a single run of the tt deck that
sign-off writes, with the options the bench now holds. The wall times are those of the sign-off run named above, which ran up to eight
single-threaded ngspice jobs at once on eight shared cores, so they overstate the core time.

| Bench | Simulated | Core-minutes at tt | Wall minutes in the sign-off run |
|---|---|---|---|
| `modulator_dc`, 128 counted cycles | 137 cycles | 5.7 | 6.4 to 7.3 (6.7 at tt) |
| `modulator_transfer`, 128 counted cycles | 137 cycles | not timed alone | 6.7 to 7.1 at tt |
| `integrator_start` | 25.6 us | not timed alone | 2.9 to 3.0 |
| `ota1_dc`, each corner or mismatch sample | 22 cycles | not timed alone | about 1.1 to 1.3 |
| `integrator1_settle` | 8 cycles | not timed alone | 0.7 to 0.8 |

The 128-cycle figure depends on the host: before the 128-cycle benches took KLU and a 10 ns largest
step, the deck ran in 5.4 minutes of wall time in a sign-off run on an earlier host, and took 6.6
core-minutes on this one (see the design failure notes). The whole of `.ci/run` in a clean clone took 19 minutes, the planted fault included.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `modulator.spice` |
| `benches/` | ngspice decks, the shared sources, and the measurements that read their tables |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | unit tests of the measurements, test cases and the planted faults |
| `doc/` | design review and failure notes |
