# BUDIQ

BUDIQ is a 5.2 GHz WLAN receive front-end hard macro in IHP SG13G2, built from
sg13_lv devices for a 1.08 to 1.32 V supply and -40 to 85 C. A differential
cascode LNA drives a single series RLC quadrature generator through source
followers. I is taken across the loop's resistor and Q across its capacitor, so
the two are in quadrature by construction, and a PMOS varactor tuned by the pin
VC makes their amplitudes equal in each 50 MHz subband. A constant-gm reference
biases every stage, and a small SystemVerilog sequencer wakes the macro from
power-down on a 100 MHz clock.

## 1 Block diagram

```
 rf_p ─Lg─┐ budiq_lna          dp ┌──────────────── budiq_qgen ─────────────────┐
          ├ cascode pair ────────►│ SF─la─L─X─R─Y─Cm1─┤var├─Cm2─Z─r'─SF◄─ dn   │
 rf_n ─Lg─┘ Ld to vdd         dn  │        │     │ │   vc    vw   │             │
            Ls─┬─Ls               │       SF    SF SF            SF  (AC-coupled)│
               Lt ‖ C5 to vss     │       i_p  i_n q_p          q_n            │
                                  └──────────────────────────────────────────────┘
 budiq_bias  constant gm, start-up, power-down ──► ibias, vbn, vbo, vw
 budiq_seq   pd ─► synchroniser ─► bias_en ─► pre ─► ready     (100 MHz, clock gated)
```

The eight inductors (Lg, Ls and Ld on each side, the LNA's tail inductor Lt,
and L) are lumped models with a Q of 10 at 5.2 GHz and sit in the top level,
outside the blocks. Lt and the capacitor C5 resonate the LNA's shared source
node near the band, so that a common-mode input sees a high impedance. The
core of the quadrature generator (budiq_qgen) is drawn, and the picture below
shows its layout (149.8 by 161.8 um).

![budiq_qgen layout](doc/budiq_qgen.png)

## 2 Ports

The macro's ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal |
| rf_p, rf_n | input | RF input, 100 ohm differential, AC-coupled inside |
| i_p, i_n, q_p, q_n | output | I and Q to the mixers, each loaded with 50 fF |
| vc | analog input | varactor control, set per subband in steps of 10 mV |
| clk | input | 100 MHz sequencer clock |
| rst_n | input | asynchronous reset, active low |
| pd | input | power-down request, 1 = powered down |
| ready | output | 1 once gain, phase and image rejection have settled |

## 3 Operation

The largest input is -30 dBm at the RF pins (the receiver maximum input level
of IEEE 802.11a). There the drive followers carry at least 1.5 times the
loop's peak current (doc/records/level_tail.rst, from the schematic), and
image rejection against input level on the extracted core is recorded in
doc/records/level.rst.

The macro's supply may be fed from any grid between the fixture's 1 ohm and
0.5 nH and a low-loss on-chip grid of 0.2 ohm with 20 to 200 pH. Its 20 pF of
decoupling carries 1.5 ohm in series, so that it cannot resonate with such a
grid in the band, and vc is trimmed on the chip's own grid.

vc is trimmed once per 50 MHz subband for equal I and Q amplitudes, in steps
of 10 mV, with the chip's own supply grid, pads and mixer loads in place. The
varactor's well level vw falls with the varactor's threshold, so the trimmed
value drifts by only -0.26 to 0.41 mV/K over the corners and subbands. A trim
holds within 70 K of the temperature at which it was taken, so one taken at
27 C may be kept from -40 to 85 C (doc/records/temperature.rst).

The input match is centred between the bare pins and pins behind a pad, the
kit's ESD diodes and a 1 nH bond wire (doc/records/package.rst). The I and Q
mixer loads may differ by up to 10 % (doc/records/loads.rst).

After pd falls, the sequencer enables the bias, precharges the coupling nodes
from one cycle later until the bias has settled, and raises ready 40 ns after
precharge ends (edge 25 of clk after the release, 240 to 250 ns).

## 4 Results

The results below come from `.ci/run` on a clean clone of commit b689fc8
with an empty HOME (2026-12-22, 1273 s on 8 cores), which ran
`signoff run signoff/budiq.toml` and `signoff run signoff/budiq_qgen.toml`
whole. Both gave SIGNOFF PASS, with 26 of 26 rows and 3 of 3 faults for the
macro, and DRC, LVS, 3 of 3 rows and the layout fault for the drawn core.
The table is copied from the macro's spec/table.md. budiq_qgen is simulated
as its extracted layout in every bench of the macro, with the kit's deep
n-well diode for the varactor well's junction in all but the three benches
that datasheet section 4 names, and the LNA and bias as schematics, so
signoff's own status words ("on the schematic") are left out and the source
is given per row. The two stretch rows gate nothing and stay printed as
missed. The commits after b689fc8 change documents, the
datasheet's generated files, one agreement check of the datasheet generator,
the load bench's source of its load values and the fixture that
tools/trimmed_deck.py packages with --package. The last two serve records
only, and the load record's typical run gave the same figures after them. The release check (`--release`) was last run on commit 363335e and
has not been run since.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Voltage gain, RF pins to I, 5.2 GHz | at least 6 | 10.65 | dB | slow_cold | 10.65 | 11.081 | met | extracted core, schematic LNA and bias |
| Voltage gain, RF pins to Q, 5.2 GHz | at least 6 | 10.669 | dB | slow_cold | 10.669 | 11.119 | met | extracted core, schematic LNA and bias |
| Noise figure at 5.2 GHz (.noise) | at most 6.5 | 4.4087 | dB | slow_hot | 2.9436 | 4.4087 | met | extracted core, schematic LNA and bias |
| Image rejection after trim, 5.15 to 5.35 GHz, extracted core | at least 30 | 37.51 | dB | fast_cold sample 14 | 37.51 | 48.13 | met | extracted core, schematic LNA and bias |
| Input reflection, 5.15 to 5.35 GHz | at most -8 | -15.39 | dB | slow_cold | -18.297 | -15.39 | met | extracted core, schematic LNA and bias |
| In-band gain over supply-to-output gain, 1 to 200 MHz | at least 30 | 42.636 | dB | slow_hot sample 1 | 42.636 | 47.113 | met | extracted core, schematic LNA and bias |
| Power-down release to gain within 1 dB and phase within 2 degrees | at most 300 | 205.9 | ns | slow_hot | 205.5 | 205.9 | met | extracted core, schematic LNA and bias |
| Supply power, awake | at most 20 | 17.358 | mW | typical | 17.358 | 17.358 | met | extracted core, schematic LNA and bias |
| Whole circuit, sequencer acting: lesser of I and Q gain after ready | at least 6 | 10.34 | dB | typical | 10.34 | 10.34 | met | extracted core, schematic LNA and bias, sequencer as kit cells |
| Whole circuit, sequencer acting: lesser of I and Q gain after ready | at least 6 | 9.764 | dB | slow_cold | 9.764 | 10.42 | met | extracted core, schematic LNA and bias, sequencer as kit cells |
| Bias reference current after supply ramp and after power-down release | at least 10 | 18.773 | uA | slow_cold | 18.773 | 115.48 | met | extracted core, schematic LNA and bias |
| Peak loop gain of the self-biased reference | at most -1 | -4.153 | dB | slow_cold | -4.574 | -4.153 | met | extracted core, schematic LNA and bias |
| Worst phase margin of the feedback amplifiers in the bias block | at least 45 | 61.44 | degrees | fast_cold | 61.44 | 73.13 | met | extracted core, schematic LNA and bias |
| Real-number model against transistors, gain at 5.2 GHz | at most 1 | 0.005388 | dB | fast_cold | 0.001754 | 0.005388 | met | model against extracted core |
| Self-checking sequencer bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met | RTL and gates (Icarus) |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | typical | 0 | 0 | met | RTL and gates (Icarus) |
| Worst setup slack, slow and fast, 5 percent derate | at least 0 | 3.826 | ns | typical | 3.826 | 3.826 | met | routed layout (OpenROAD) |
| Worst hold slack, slow and fast, 5 percent derate | at least 0 | 0.1243 | ns | typical | 0.1243 | 0.1243 | met | routed layout (OpenROAD) |
| Routing violations after detailed route | at most 0 | 0 |  | typical | 0 | 0 | met | routed layout (OpenROAD) |
| Input third-order intercept, two tones | at least -10 | -15.3 | dBm | typical | -15.3 | -15.3 | missed (stretch) | extracted core, schematic LNA and bias |
| Supply current in power-down, fast corner at 85 C | at most 1 | 8.3202 | uA | fast_cold temp=85 | 8.3202 | 8.3202 | missed (stretch) | extracted core, schematic LNA and bias |
| Image rejection at 5.2 GHz from ready on, whole macro waking | at least 30 | 39.72 | dB | slow_cold | 39.72 | 52.07 | met | extracted core, schematic LNA and bias |
| Image rejection trimmed on each supply feed, the fixture's and 0.2 ohm with 20 to 200 pH, 5.15 to 5.35 GHz | at least 30 | 40.31 | dB | fast_cold | 40.31 | 43.39 | met | extracted core, schematic LNA and bias |
| Image rejection with VC trimmed at 27 C and held at -40 and 85 C, 5.15 to 5.35 GHz | at least 30 | 37.07 | dB | slow_hot | 37.07 | 41.55 | met | extracted core, schematic LNA and bias |
| Common-mode EMF to I against the differential gain, 5.15 to 5.35 GHz | at most -6 | -15.559 | dB | fast_cold | -16.142 | -15.559 | met | extracted core, schematic LNA and bias |
| Common-mode EMF to Q against the differential gain, 5.15 to 5.35 GHz | at most -6 | -20.505 | dB | typical | -20.936 | -20.505 | met | extracted core, schematic LNA and bias |
| Least common-mode input resistance, 0.1 to 40 GHz | at least 0 | 2.5193 | ohm | slow_cold | 2.5193 | 3.662 | met | extracted core, schematic LNA and bias |
| Varactor well against its settled level when precharge ends and 40 ns later | at most 2 | 0.2285 | mV | slow_hot | 0.0025 | 0.2285 | met | extracted core, schematic LNA and bias |

The drawn core's own configuration (signoff/budiq_qgen.toml) passed DRC and
LVS, and gave the rows below in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Image rejection after trim, 5.20 to 5.25 GHz, extracted core in the macro | at least 30 | 46.604 | dB | slow_cold | 46.604 | 49.305 | met | extracted core in the macro |
| Series wiring resistance of the capacitor branch, Y tap to Z tap | at most 1 | 0.7253 | ohm | typical | 0.7253 | 0.7253 | met | drawn layout, Magic's resistance extraction |

## 5 Records

Runs too long for CI are make targets whose results, failures included, are
committed in doc/records/. They are listed in the following table.

| Target | Record | What it holds |
|---|---|---|
| `make records-crossed` | crossed.rst | the shortest bench of each block at the crossings of the corner ranges (slow and cold with fast passives, fast and hot at 1.08 V with either passives, fast and cold at 1.32 V with slow passives) |
| `make records-chain` | chain.rst | the gain of each stage at 5.2 GHz at the four corners, extracted core |
| `make records-level` | level.rst, level_tail.rst | image rejection against input level to -20 dBm on the extracted core, and the drive tails' current and headroom from the schematic, whose device names the extraction does not keep |
| `make records-grid` | grid.rst | the supply-grid bench over 20 mismatch samples at fast_cold |
| `make records-temperature` | temperature.rst, temperature_samples.rst | the trimmed VC against temperature for each subband at typical, slow_hot and fast_cold, trims taken at either end of the range and held, and the 27 C trim held over 8 mismatch samples at slow_hot |
| `make records-package` | package.rst | the ac, noise and irr benches behind bond wires, pads and ESD diodes at the four corners |
| `make records-loads` | loads.rst | image rejection trimmed with the I or Q mixer loads 5 and 10 % apart, at the four corners |
| `make records-model` | model_vc.rst, model_level.rst | the real-number model's image rejection against VC for each subband, and against input level beside the transistors' figures |

`make records-model` reads the level records, so `make records-level` runs
first when both are made. The design's failures, with their causes and
fixes, are in doc/design_notes.rst, and the review's findings with their
covering tests in doc/design_review.rst.

## 6 Use

The circuits are hand-written SPICE in spice/, one block a file, and the
sequencer is SystemVerilog in rtl/. `make` synthesises the sequencer with Yosys
to sg13g2 standard cells and writes it as a SPICE subcircuit of the kit's cells.
It also draws budiq_qgen with a klayout.db script and the kit's PCells into
build/layout/budiq_qgen.gds, which signoff/budiq_qgen.toml holds to DRC, LVS,
the wiring resistance of its capacitor branch and its image rejection on the
extracted netlist. `make layout-png` redraws the layout's picture. One bench at
one corner runs with

    make bench BENCH=ac CORNER=typical

and every test, including the whole sign-off of every configuration, with

    make test

which is what CI runs (.ci/run). `make flow` routes the sequencer with the
kit's OpenROAD flow, and `make datasheet` regenerates the datasheet's plots and
tables (doc/datasheet.rst) from a sign-off run; it stops, naming what is
missing, when a figure or a bench output that it needs is not in the run.

## 7 Tools

The project needs ngspice 45 with the kit's OSDI models, Yosys with read_slang,
Icarus Verilog 13, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, the IHP
SG13G2 PDK under $PDK_ROOT, KLayout 0.30 with the kit's PCells, Magic 8.3 for
the branch resistance, Python 3 with NumPy, matplotlib and pytest, and
`signoff`, the sign-off command installed on the machine.
`signoff run signoff/budiq.toml` judges every row of the specification. Its
last line is the verdict, and only SIGNOFF PASS is signed off. A row or part
not met or not yet built is listed with its reason in signoff/pending, which
CI prints; the list is empty now. The two stretch rows gate nothing and are
printed as missed in every run.
