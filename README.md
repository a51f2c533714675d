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

The figures below come from ngspice with the PDK's models, or from the real-number model whose
parameters come from block simulations at the same corner in the same run. Five of the nine leaves
are drawn: OTA1, the network of integrator 1, the bias, the clock generator and the DAC driver (see
"Drawn blocks"). In every bench that holds them they are simulated from their extraction, while
integrator 2 (OTA2, its network and its SC CMFB), the comparator and the output inverter are still
schematics with estimated wire loads. Sign-off's own table calls every transistor row "met on the
schematic", because every bench holds some of those schematic blocks; the Netlist column below says
which blocks were extracted. All figures come from the `signoff run signoff/modulator.toml` that
`.ci/run` made in a clean clone of this repository at commit 6ac9a21, with an empty HOME, which ended
**SIGNOFF PASS**. The commits after it change documents, the pending list, the generator of the
datasheet's table and one measurement: the release of the retimed reset is now its first fall once
AVDD is up (design failure notes). That measurement also reads the comparator offset search of the
model's characterisation, whose tables from that run, read again with it, give the same offset and
hysteresis at every corner; no clean-clone run was made after it. After a run, the values of every corner are in `build/signoff/modulator/spec/values.csv`, and
`make datasheet_table` turns them into the table of `doc/datasheet.rst`.

"Five leaves extracted" means OTA1, integrator 1's network, the bias, the clock generator and the
DAC driver from their extraction, every other block from its schematic.

| Row | Limit | Figure | Corner | Netlist | Run |
|---|---|---|---|---|---|
| ota1_gain, OTA1 DC gain over plus and minus 0.72 V of X1 | at least 60 dB | 85.1 dB (85.1 to 88.8) | ss_hot | five leaves extracted | `ota1_dc` |
| integrator1_pm, worse of the two phases | at least 55 deg | 84.8 deg (84.8 to 92.3) | ff_cold | OTA1, the network and the bias extracted | `integrator1_loop` |
| integrator2_pm, worse of the two phases | at least 55 deg | 88.2 deg (88.2 to 92.7) | ff_cold | bias extracted | `integrator2_loop` |
| cmfb_start, CM error 20 us after power-up | at most 50 mV | 16.4 mV (8.4 to 16.4) | ff_cold | five leaves extracted | `integrator_start` |
| integrator1_settle, 0.5 V step to 0.1 % | at most 220 ns | 87.8 ns (71.7 to 87.8) | ss_cold | five leaves extracted | `integrator1_settle` |
| ota1_offset, sigma of 50 samples | at most 1.5 mV | 0.618 mV | tt | five leaves extracted | `ota1_dc` |
| ota1_offset_extracted (stretch) | at most 1.0 mV | 0.618 mV | tt | five leaves extracted | `ota1_dc` |
| ones_count, 128 cycles at 0.5 V | 93 to 99 | 96 at every corner | all four | five leaves extracted | `modulator_dc` |
| function_typical, count error at -0.6 V and with TEST | at most 3 | 0 at -0.6 V (26 ones) and 1 with TEST (65 ones against 64) | tt | five leaves extracted | `modulator_transfer` |
| power, AVDD and DVDD | at most 2.3 mW | 0.968 mW | tt | five leaves extracted | `modulator_dc` |
| sndr, -6 dBFS tone near 1 kHz, 8 kHz band | at least 78 dB | 82.8 dB (82.8 to 84.0) | ss_hot | model | `model_sndr` |
| sfdr (stretch) | at least 95 dB | 95.5 dB (95.5 to 97.4) | ss_hot | model | `model_sndr` |
| model_match, ones in 128 cycles at 0.5 V, model against transistors | at most 2 | 0 (96 and 96 at every corner) | all four | model and five leaves extracted | `model_match` |
| logic_bench, failures of the counter's bench around the model | 0 | 0 | RTL | Icarus | `logic_bench` |
| logic_reset, outputs unknown after reset | 0 | 0 | RTL | Icarus | `logic_bench` |
| logic_routed, router violations | 0 | 0 | slow and fast | routed layout | `logic_flow` |
| logic_setup, worst setup slack, 5 % derate | at least 0 ns | 192.6 ns | slow (1.08 V, 125 C) | routed layout | `logic_flow` |
| logic_hold, worst hold slack, 5 % derate | at least 0 ns | 0.132 ns | fast (1.32 V, -40 C) | routed layout | `logic_flow` |
| ota1_gain_span, project row | at least 0.69 V | 0.7131 V (0.7131 to 0.7144) | ff_cold | five leaves extracted | `ota1_dc` |
| ota1_offset_nominal, project row: OTA1's offset with no mismatch | at most 50 uV | 4.58 uV (0.24 to 4.58) | ss_cold | five leaves extracted | `ota1_dc` |
| clock_gap, project row | 3 to 8 ns | 3.58 ns (3.58 to 6.81) | ff_cold | five leaves extracted | `integrator1_settle` |
| integrator1_settle_edge, project row: the 0.5 V step from X1 at -0.70 V | at most 220 ns | 88.1 ns (71.6 to 88.1) | ss_cold | five leaves extracted | `integrator1_settle` |
| near_zero_count, project row: transistors' count error at 0.495 V | at most 3 | 0 (96 ones) | tt | five leaves extracted | `model_match` |
| model_match_near_zero, project row: model against transistors at 0.495 V | at most 2 | 0 (96 and 96) | tt | model and five leaves extracted | `model_match` |
| rail_excursion, project row: any net of the clock generator and DAC driver beyond AVDD or below VSS for over 1 ns | at most 100 mV | 37.7 mV (17.6 to 37.7) | ss_hot | five leaves extracted | `clock_phases` |
| early_lead, project row: shortest lead of an early phase over its main phase | at least 2 ns | 2.37 ns (2.37 to 2.99) | ff_cold | five leaves extracted | `clock_phases` |
| early_lead_longest, project row: longest such lead | at most 4 ns | 3.53 ns (2.83 to 3.53) | ss_cold | five leaves extracted | `clock_phases` |

The figure is the worst over the corners tt, ss_hot, ss_cold and ff_cold, with the range in
parentheses. The offset sigma comes from 50 fixed-seed mismatch samples at tt (mean -0.023 mV, worst
-1.44 mV); 500 samples of the schematic give 0.67 mV (see "Sweeps outside CI"). Further figures that
the benches print at every corner include the OTA1 input and output common mode in the running
integrator (1.059 to 1.222 V and 1.505 to 1.516 V), the share of X2 that the comparator sees when
its outputs separate (98.6 to 99.0 %), the crossover of each loop (12 to 44 MHz), the settling
overshoot, and in the step from the edge of the swing, the kick of X1 and the lowest and highest
output. At -6 dBFS the model's in-band noise is 22.5 to 25.6 uV, and X1 peaks at 0.69 V and X2 at
1.05 to 1.06 V. The block runs of the model give OTA1 84.9 to 88.8 dB of gain in its phase 2
network and OTA2 84.6 to 88.5 dB.

## Getting started

On a design machine with the tools of "Use" below, in a fresh clone:

```
export PDK_ROOT=/opt/pdk                      # the folder that holds ihp-sg13g2
python3 -m pip install numpy pytest klayout
```

`make sim` draws the five leaves, extracts them and runs `modulator_dc` at the typical corner, the
128 cycles from reset at 0.5 V. In a fresh clone with one other simulation on the machine it took
10.1 minutes of wall time, of which the simulation took 10.0, and it ends with:

```
signoff sim signoff/modulator.toml modulator_dc --corner tt
modulator_dc tt: ones=96, power_mw=0.96752
row ones_count, met on the schematic: 96 (at least 93, at most 99) at tt
row power, met on the schematic: 0.967521 mW (at most 2.3) at tt
Not a sign-off. Schematic of integrator2, comparator, output_inverter; runs in build/signoff/modulator.sim.modulator_dc/spec
```

`make test` is the CI command: the unit tests, the own rule checks, then both sign-off runs side by
side. In the clean clone named above, `.ci/run`, which installs what it uses and then runs
`make test`, took 51.3 minutes on eight cores (322 core-minutes) and ended with the modulator's
verdict,
`SIGNOFF PASS modulator: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals`;
the integrator1 run, printed before it, ends `SIGNOFF OPEN` (see below). Without the kit, `make`
stops at once with `Makefile:16: *** PDK_ROOT (unset) holds no ihp-sg13g2 kit.  Stop.`

The sign-off run plants three faults, each in a copy of the project, and each is caught:

| Fault | Slip | Caught by |
|---|---|---|
| `ota1_short_top_sources` | OTA1's top sources drawn at the minimum length, in the schematic and the layout script | ota1_gain: 22.1 to 46.0 dB at the four corners |
| `integrator2_extra_sampling_unit` | integrator 2's Cs2 drawn with three units a side where two were meant | sndr on the model: 68.4 to 71.7 dB at the four corners |
| `counter_window_short` | the counter's window one cycle short (255 or 4095 cycles) | logic_bench: 256 failures |

The drawn blocks are judged on their own by `signoff run signoff/integrator1.toml` (kind analog) in
the same run of `.ci/run`, which ended SIGNOFF OPEN, with the same corners and its settling rows
measured on the extraction of the whole of integrator 1:

| Check or row | Limit | Figure | Run |
|---|---|---|---|
| DRC, the kit's deck, on integrator 1, the bias, the clock generator and the DAC driver | no errors | no errors on any of the four | `signoff run signoff/integrator1.toml` |
| LVS of each of the four against its schematic | match | match on all four | same |
| Wiring capacitance from extraction | | integrator 1 1710 fF over 36,530 um2, bias 339 fF over 5,130 um2, clock generator 854 fF over 18,404 um2, DAC driver 39 fF over 810 um2 | same |
| integrator1_settle, extracted whole | at most 220 ns | 87.8 ns (71.7 to 87.8) at ss_cold; open, see below | same |
| integrator1_settle_edge, project row, extracted whole | at most 220 ns | 88.1 ns (71.6 to 88.1) at ss_cold; open, see below | same |
| Planted fault `ci1_row_strip_short` | caught by LVS | caught: LVS fails on the patched copy | same |

Both settling rows stay open there, listed in `signoff/pending`: kind analog counts a row after
extraction only when every block of its bench is drawn, and integrator 2 in that bench is not.
`make rules` measures LU.b and the wide-metal spacing rules on the six GDS files: no violation in any.

Four make targets run further cases outside CI. The first three are recorded with their commands in
`doc/sweeps.rst`, the model runs in `doc/data` and `doc/datasheet.rst`. The crossings and the reset
sweep were run on this design, at commit 7bae6f7 with the five leaves extracted. The offset sweep
(on the schematics of an earlier design) and the model runs (at commit 995ff73) were not run again;
the pending list carries that as an open item.

| Run | Cases | Result |
|---|---|---|
| `make crossings`, five leaves extracted | the shortest bench of each block at ss 3.0 V -40 C bcs, ff 3.0 V 125 C wcs, ff 3.6 V -40 C wcs and ss 3.0 V 125 C bcs | every row met where measured; lowest OTA1 gain 80.3 dB (ss 3.0 V 125 C bcs), slowest settling 84.6 ns, 96 ones at each |
| `make crossings`, comparator | `comparator_decide`, 1 mV of each sign at the X2 common mode, at the crossings and the four sign-off corners | every decision right, at most 2.16 ns from the P1 edge to D or DB (the two 3.6 V cases read again with the mended measurement, see `doc/sweeps.rst`) |
| `make offset_sweep`, schematic | OTA1's offset in the running integrator, 500 samples at tt | sigma 0.668 mV, mean -0.029 mV, worst -2.16 mV |
| `make offset_sweep`, schematic | the comparator's offset, 200 samples at tt | sample 77 stopped (timestep too small, a listed miss); the other 199: sigma 8.73 mV, mean -0.05 mV, worst -25.1 mV |
| `make reset_sweep`, five leaves extracted | the RST edge at 16 places through phase 1, the gap and phase 2 at tt, and the six nearest the CLK rise and the phase edges at ss_cold and ff_cold | 96 ones from the first counted decision in every case that ran, DOUT never between levels when sampled; 5 of the 28 runs stopped with "timestep too small" (listed misses: one at tt, four at ss_cold) |
| `make model_runs`, model | SNDR against the level of a tone near 1 kHz, -80 to 0 dBFS, at tt and ss_hot | 82.8 and 83.2 dB at -6 dBFS, peak 85.2 and 84.6 dB at -3 dBFS, 78.3 and 78.1 dB at -1 dBFS, 46.6 and 46.4 dB at 0 dBFS where the loop overloads |
| `make model_runs`, model and OTA1 and the network extracted | ones in 128 cycles from reset at tt, the model at 39 inputs from -0.95 to 0.95 V and the transistors at seven | the model within one count of the ideal loop at all 39 inputs, one under it at -0.9 V and one over it at -0.85, -0.75, -0.5, -0.25 and +0.9 V; the transistors equal to the ideal loop at six of the seven inputs and one under it at -0.9 V (7 against 8), as the model; at +0.9 V the model counts 122 against the transistors' and the ideal loop's 121 |

Rows that are not met, and parts that are not built, are listed in `signoff/pending`, which the test
command prints.

## Use

From the repository root:

| Command | What it does |
|---|---|
| `make sim` | Runs the modulator for 128 cycles from reset at 0.5 V differential in, at the typical corner, and prints its ones count and power |
| `make layout` | Draws every drawn block into `build/gds/`: integrator 1 with its two leaves, the bias, the clock generator and the DAC driver |
| `make extracted` | Extracts the drawn leaves (`signoff extract`) and joins the fingers of each device into `build/merged/`, the netlists that sign-off simulates |
| `make rules` | Measures LU.b and the wide-metal spacing rules on every GDS file |
| `make plot` | Redraws `doc/integrator1_layout.png` |
| `make test` | The CI command: unit tests, `make rules`, then `signoff run` of `signoff/integrator1.toml` and of `signoff/modulator.toml` |
| `make crossings`, `make offset_sweep`, `make reset_sweep` | The runs outside CI that `doc/sweeps.rst` records |
| `make model_runs` | SNDR of the model against the tone's level at tt and ss_hot, the model's count against DC input and seven transistor runs beside it, recorded into `doc/data` by `model/record.py` |
| `make datasheet_plots` | Redraws the spectrum, SNDR and count plots of `doc/datasheet.rst` from those runs (`doc/plots.py`, needs matplotlib) |
| `make datasheet_table` | Writes `doc/figures.inc`, the datasheet's figure table, from the values of the last `make test` (`doc/figures.py`) |

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice
45, the IHP SG13G2 PDK under `PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts
under `FLOW_HOME`, and Python with NumPy and KLayout's `klayout` package (and matplotlib for the
plots). Only a
last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list.

## Ports

| Port | Direction | Rail | Function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.08 to 1.32 V | output inverter and screening counter supply |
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
  through the following phase 2, so the first counted decision sees X2 = 0.5 V. The retimed reset of
  the comparator (RSTL) rises at a P1 rise and falls just after a P2 fall, so D never changes while P2
  is high. From reset the ideal
  loop counts 96 ones in 128 cycles at 0.5 V, 26 at -0.6 V and 64 with TEST.
- Cs1/Ci1 is 0.25 (4 and 16 units of 250 fF), and integrator 2 takes X1 through 2 units and the
  reference through 1 unit on Ci2 of 2 units, so X1 swings half as far as in the classic loop.
- The OTA inputs sit at VCMI, about AVDD/3, because the PMOS input pair has no headroom at 1.5 V at
  3.0 V and -40 C. The outputs sit at VCM.
- Every bench feeds its signals, references and clock through 100 Ohm with 2 ns edges. The transient
  benches ramp all sources up with AVDD from zero, because the clock generator's latches have no unique
  operating point, and release RST about five cycles after the ramp.

## Drawn blocks

Each drawn block has its own short script in `layout/`, which draws it with klayout.db and the kit's
PCells, by hand-placed coordinates and straight wires, through a function that takes the layout to
draw into. The few helpers that every script uses (a PCell placed by name, a via stack, a tap ring, a
label, the p and n wiring report) are in `layout/shapes.py`. New leaves put AVDD and VSS on 2 um
Metal2 rails along their top and bottom edges and their signal pins on Metal3 at a side edge.

- `ota1`, 62 x 117 um (`layout/integrator1.py`): the input pair as a common-centroid array of its four
  and four segments (ABBA over BAAB) with a dummy at each row end, the folding sinks and the top sources
  the same way, the cascodes mirrored about the pair's axis, the input trunks beside the pair so that
  neither input feed crosses it, a ptap ring round the NMOS and ntap rings round the PMOS.
- `integrator1_network`, 215 x 130 um: Ci1, Cs1 and the CMFB capacitors as one array of 250 fF cap_cmim
  units in a ring of dummy units, point symmetric about its centre with P and N exchanged (Ci1 rows
  P N P N), the summing nodes on the top plates, and the switches in rows beside the array.
- `integrator1`, 281 x 130 um: the two leaves side by side.
- `bias`, 54 x 95 um (`layout/bias.py`): the IREF and VBP mirrors interdigitated in one orientation with
  a dummy at each end, the six VCMI divider units alike, each four rppd segments, and the decoupling
  cap_cmim units over the resistors.
- `clock_generator`, 214 x 86 um (`layout/clock_generator.py`): phase 1 and phase 2 drawn by one
  function from one slot table side by side, each with its rppd and cap_cmim delay elements, beside the
  TEST gating and the reset synchronizer.
- `dac_driver`, 32 x 25 um (`layout/dac_driver.py`): the P2 AND NOT D path the mirror image of the
  P2 AND D path about the cell's axis.

`python3 layout/integrator1.py` prints the drawn metal area of the p and n net of each differential
pair for reading. The drawn sizes agree with the schematics within LVS's 1 %. The modulator's benches
simulate Magic's extraction of each leaf with the fingers of each schematic device joined into one
device (`make extracted`, `layout/merge_fingers.py`), every wiring capacitance kept, which takes 30 %
less time than one device a finger (see the design failure notes). The drawn leaves carry no wire
estimates, while the estimates between blocks stay in `cells/modulator.spice` until the top is drawn.
`cells/integrator1.spice` keeps none for the nets between its leaves, because the parent's wires add
only 0.2 to 0.3 fF to each, and sign-off's LVS refuses the ideal elements that an estimate would need.

The design review is in `doc/design_review.rst`, the design failures met so far, with their causes
and fixes, in `doc/failures.rst`, and the runs outside CI in `doc/sweeps.rst`.

## Model

`model/modulator_model.sv` is the loop in real numbers, one decision and one integration a clock.
Each integrator moves the charge of its capacitors onto its summing node, and the OTA holds that node
at the voltage its measured transfer needs for the output, so finite gain, its change over the swing
and the offset come in together. Each step is then kicked against itself, slews and settles in the
230 ns that the clock leaves (the plan's figure for the early phase 2, not simulated here: with
time constants of 3 to 14 ns a few ns either way move nothing), and each output is clipped at its
OTA's limit. The comparator decides
with its offset and hysteresis. kT/C of Cs1 and Cs2, and OTA1's and OTA2's thermal noise and OTA1's
flicker noise enter as seeded random samples. It starts from reset as the circuit does.

`model_sndr` and `model_match` are command benches (`model/model_bench.py`). Each first runs the
blocks at the corner through sign-off's models and netlists (`model/characterise.py`):

- OTA1 and OTA2 in their integrator's phase 2 network with every gate held (`model/ota1_phase2.sp`,
  `model/ota2_phase2.sp`): a DC sweep of the output across its swing, the step of the largest
  reference change, and .noise referred to the OTA's input;
- one cap_cmim unit (`model/unit_capacitor.sp`), with the units of each capacitor counted in the
  simulated netlist;
- the comparator's offset and hysteresis by two binary searches (`benches/comparator_offset.sp`).

The noise figures are estimates: ngspice has no periodic noise analysis, so the white floor is
taken through pi/2 of the network's bandwidth and the flicker coefficient is fitted over the band.
The .noise run holds the network's switches too. In a run of OTA1's deck at tt with each device's
contribution printed at 1 MHz, OTA1 gave 98 % of the output noise, the switches 1.8 % and the bias
the rest, and no device gave a negative contribution.
`model_sndr` then runs the model with a -6 dBFS tone at 1031.25 Hz over 16 records of 65,536 samples
and measures the average of their periodograms with `model/spectrum.py` (7-term Blackman-Harris
window). SFDR is the tone over the largest in-band component as a tone would show it, spur or noise
floor, and the bench prints that component's frequency and its height over the bins around it. `model_match` runs the same 128-cycle
transistor deck as `modulator_transfer` and the model, noiseless as the transistors are in a
transient, on the same DC input.

## Screening counter

`rtl/ones_counter.sv` counts the ones of DOUT over 256 or 4096 cycles chosen by `window_4096` at
`start`, then shifts the 13-bit count out MSB first with `serial_valid` high. `tb/ones_counter_tb.sv`
feeds it from the model at seven inputs in both windows, changes the window pin between and inside
windows, pulses start while busy and resets it in a window and in a shift, and compares every word
with its own count. `tb/ones_counter_reset_tb.sv` counts outputs left unknown after reset. `flow/`
takes the counter through the PDK's stock OpenROAD flow with the slow and fast corners, and reads the
router's violations and the slack of each corner with a 5 % derate from OpenSTA on the final layout.

## Benches and run times

The whole of `.ci/run` in the clean clone named above took 51.3 minutes on eight cores and 322
core-minutes (user CPU of `.ci/run` under `/usr/bin/time`), both sign-off runs side by side and the
four planted faults included: over the 30 minutes that the architecture aims at (pending list,
ci_time). With only integrator 1 drawn (commit fd6c5be) it took 22.2 minutes and 135 core-minutes.
The minutes of each bench below are the wall time of each of its runs in that sign-off run, from the
times of the files in its run folder, summed over its runs. Up to eight single-threaded jobs ran at
once on the eight cores, so they are close to core-minutes.

| Bench | Runs | Minutes in all | Longest run |
|---|---|---|---|
| `ota1_dc` | 4 corners and 50 mismatch samples | 86.3 | 2.84 |
| `model_match` (block runs, model, 128-cycle transistor run) | 4 corners and 0.495 V at tt | 78.5 | 17.17 |
| `modulator_dc`, 137 cycles | 4 corners | 47.7 | 12.81 |
| `modulator_transfer`, 137 cycles | -0.6 V with and without TEST at tt | 32.2 | 16.45 |
| `integrator_start` | 4 corners | 21.7 | 5.69 |
| `model_sndr` (block runs, 16 records of 65,536 model cycles) | 4 corners | 14.7 | 3.74 |
| `integrator1_settle`, integrator1 configuration | 4 corners | 15.0 | 4.03 |
| `integrator1_settle` | 4 corners | 8.9 | 2.32 |
| `clock_phases`, 19 cycles | 4 corners | 7.7 | 2.06 |
| `integrator1_loop`, `integrator2_loop` | 4 corners each | 2.8 | 0.64 |
| `logic_flow` (OpenROAD on two cores) | 1 | 1.5 | 1.55 |
| `logic_bench` | 1 | under 0.1 | |

The rows of the modulator took 2611 s of wall time, the planted faults 421 s after them, and the
integrator1 configuration, beside them, 244 s for its rows. Timed in a fresh clone with one other
ngspice job on the eight cores, `modulator_dc` takes 10.0 core-minutes at tt and 10.1 at ss_cold with
the five leaves extracted, against 5.52 and 6.04 with only integrator 1 drawn, so the design review's
6 core-minutes (R8) are missed (pending list, runtime_128). The static clock generator holds 134
transistors where the first held 61, and in a run of the modulator each iteration costs about 40 %
more, with 18 % more iterations (design failure notes). `modulator_transfer` takes Gear steps, about
half as long again as the trapezoidal rule, because the trapezoidal run at ss_cold stopped at a P1
edge (design failure notes).

These changes, measured when only integrator 1 was drawn, shortened the runs without changing their
figures:

| Change | Before | After |
|---|---|---|
| `ota1_dc` in trapezoidal steps instead of Gear | 62.5 core-seconds at tt, alone on the machine | 47.9 core-seconds; gain 87.18 against 87.23 dB, offset of three mismatch samples equal to 0.01 uV |
| `near_zero_count` read from the `model_match` run at 0.495 V, the same transistor deck and input | a `modulator_transfer` run of its own, 6.4 minutes | no run of its own |
| The model's OTA table searched by bisection, three iterations of the charge equation | 263 s for 262,144 cycles | about 42 s, the same bits over 16,384 cycles |

We also tried releasing reset in `ota1_dc` two and three cycles earlier. It saved a further 6 %, but
the input common mode moved from 1.144 to 1.167 and 1.183 V because the common-mode loops had not
settled, so the deck keeps its reset.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `modulator.spice` |
| `model/` | the real-number SystemVerilog model, its run bench, the decks and measurements that characterise it from the blocks, the spectrum measurement and the command benches `model_sndr` and `model_match` |
| `rtl/`, `tb/` | the screening counter, its self-checking bench around the model, its reset test and the command bench `logic_bench` |
| `flow/` | the OpenROAD flow script of the counter and its configuration, the command bench `logic_flow` |
| `layout/` | the script that draws integrator 1, the own rule checks, the finger merge of the extracted leaves and the plot script |
| `benches/` | ngspice decks, the shared sources, and the measurements that read their tables |
| `signoff/` | the two sign-off configurations, their locked limits and the pending list |
| `tests/` | unit tests of the measurements, the model, the logic bench, the flow's report reading, the rule checks and the finger merge, test cases and the four planted faults |
| `doc/` | datasheet with its plots, recorded tables and the generators of both, design review, failure notes, the runs outside CI and the layout plot |
