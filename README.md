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
loads and the PDK's computed junction areas, made by `signoff run signoff/modulator.toml` (the last full
run; the per-corner values are in `build/signoff/modulator/spec/values.csv` after a run). No block is
drawn yet, so no figure is extracted, and the model does not exist yet.

RESULTS_TABLE

Rows that are not met, and parts that are not built, are listed in `signoff/pending`, which the test
command prints.

## Use

Two commands, from the repository root:

| Command | What it does |
|---|---|
| `make sim` | Runs the modulator for 128 cycles from reset at 0.5 V differential in, at the typical corner, and prints its ones count and power |
| `make test` | The CI command: unit tests of the measurements, then `signoff run` on every configuration in `signoff/` |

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
- Every bench feeds its signals, references and clock through 100 Ohm with 2 ns edges, and ramps all
  sources up with AVDD from zero, because the clock generator's latches have no unique operating point.

The design review is in `doc/design_review.rst`, and the design failures met so far, with their causes
and fixes, are in `doc/failures.rst`.

## Benches and run times

RUN_TIMES

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `modulator.spice` |
| `benches/` | ngspice decks, the shared sources, and the measurements that read their tables |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | unit tests of the measurements, test cases and the planted faults |
| `doc/` | design review and failure notes |
