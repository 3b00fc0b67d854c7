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

The circuit has changed since the run below: the damped supply decoupling,
vw's drift, Lg and the gate's precharge switch. The table is kept until the
next whole run replaces it.

The results below come from the release check of the macro,
`signoff run signoff/budiq.toml --release`, and a whole run of
`signoff run signoff/budiq_qgen.toml`, both on a clean clone of commit 363335e
with an empty HOME (2026-12-21). The table is copied from that run's
spec/table.md. budiq_qgen is simulated as its extracted layout in every bench
of the macro, and the LNA and bias as schematics, so signoff's own status words
("on the schematic") are left out and the source is given per row. The two
stretch rows gate nothing and stay printed as missed. Later commits change
documents, the datasheet's generated files, the headings of the model's
records, and testbench and tool structure (the model and sequencer connected
by name in the testbenches, one lookup of the kit's Verilog cell models, and a
test that holds the startup deck's precharge window to the sequencer's
counts), but no circuit, deck or limit. `.ci/run` on a clean clone of
9841e8b with an empty HOME (1907 s) gave SIGNOFF PASS for both
configurations and the same two tables. The records that follow, the gain
chain and the level record split between the extracted core and the
schematic, change the decks and tools of `make records-chain`,
`make records-level` and `make records-model`, and no sign-off bench,
circuit or limit.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Voltage gain, RF pins to I, 5.2 GHz | at least 6 | 10.367 | dB | slow_hot | 10.367 | 10.689 | met | extracted core, schematic LNA and bias |
| Voltage gain, RF pins to Q, 5.2 GHz | at least 6 | 10.384 | dB | slow_hot | 10.384 | 10.732 | met | extracted core, schematic LNA and bias |
| Noise figure at 5.2 GHz (.noise) | at most 6.5 | 4.5557 | dB | slow_hot | 3.0558 | 4.5557 | met | extracted core, schematic LNA and bias |
| Image rejection after trim, 5.15 to 5.35 GHz, extracted core | at least 30 | 34.79 | dB | fast_cold sample 8 | 34.79 | 48.23 | met | extracted core, schematic LNA and bias |
| Input reflection, 5.15 to 5.35 GHz | at most -8 | -17.168 | dB | fast_cold | -22.545 | -17.168 | met | extracted core, schematic LNA and bias |
| In-band gain over supply-to-output gain, 1 to 200 MHz | at least 30 | 42.353 | dB | slow_hot sample 1 | 42.353 | 46.66 | met | extracted core, schematic LNA and bias |
| Power-down release to gain within 1 dB and phase within 2 degrees | at most 300 | 205.9 | ns | slow_hot | 205.5 | 205.9 | met | extracted core, schematic LNA and bias |
| Supply power, awake | at most 20 | 17.358 | mW | typical | 17.358 | 17.358 | met | extracted core, schematic LNA and bias |
| Whole circuit, sequencer acting: lesser of I and Q gain after ready | at least 6 | 9.865 | dB | typical | 9.865 | 9.865 | met | extracted core, schematic LNA and bias, sequencer as kit cells |
| Whole circuit, sequencer acting: lesser of I and Q gain after ready | at least 6 | 9.567 | dB | slow_hot | 9.567 | 9.941 | met | extracted core, schematic LNA and bias, sequencer as kit cells |
| Bias reference current after supply ramp and after power-down release | at least 10 | 18.989 | uA | slow_cold | 18.989 | 115.48 | met | extracted core, schematic LNA and bias |
| Peak loop gain of the self-biased reference | at most -1 | -4.154 | dB | slow_cold | -4.574 | -4.154 | met | extracted core, schematic LNA and bias |
| Worst phase margin of the feedback amplifiers in the bias block | at least 45 | 61.44 | degrees | fast_cold | 61.44 | 73.21 | met | extracted core, schematic LNA and bias |
| Real-number model against transistors, gain at 5.2 GHz | at most 1 | 0.008307 | dB | slow_cold | 0.0008339 | 0.008307 | met | model against extracted core |
| Self-checking sequencer bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met | RTL and gates (Icarus) |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | typical | 0 | 0 | met | RTL and gates (Icarus) |
| Worst setup slack, slow and fast, 5 percent derate | at least 0 | 3.826 | ns | typical | 3.826 | 3.826 | met | routed layout (OpenROAD) |
| Worst hold slack, slow and fast, 5 percent derate | at least 0 | 0.1243 | ns | typical | 0.1243 | 0.1243 | met | routed layout (OpenROAD) |
| Routing violations after detailed route | at most 0 | 0 |  | typical | 0 | 0 | met | routed layout (OpenROAD) |
| Input third-order intercept, two tones | at least -10 | -14.73 | dBm | typical | -14.73 | -14.73 | missed (stretch) | extracted core, schematic LNA and bias |
| Supply current in power-down, fast corner at 85 C | at most 1 | 8.3203 | uA | fast_cold temp=85 | 8.3203 | 8.3203 | missed (stretch) | extracted core, schematic LNA and bias |
| Image rejection at 5.2 GHz from ready on, whole macro waking | at least 30 | 38 | dB | slow_cold | 38 | 43.2 | met | extracted core, schematic LNA and bias |
| Common-mode EMF to I against the differential gain, 5.15 to 5.35 GHz | at most -6 | -13.877 | dB | fast_cold | -14.305 | -13.877 | met | extracted core, schematic LNA and bias |
| Common-mode EMF to Q against the differential gain, 5.15 to 5.35 GHz | at most -6 | -18.817 | dB | typical | -19.228 | -18.817 | met | extracted core, schematic LNA and bias |
| Least common-mode input resistance, 0.1 to 40 GHz | at least 0 | 3.5077 | ohm | slow_cold | 3.5077 | 4.6471 | met | extracted core, schematic LNA and bias |
| Varactor well against its settled level when precharge ends and 40 ns later | at most 2 | 0.2131 | mV | slow_hot | 0.0028 | 0.2131 | met | extracted core, schematic LNA and bias |

The drawn core's own configuration (signoff/budiq_qgen.toml) passed DRC and
LVS, and gave the rows below in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Image rejection after trim, 5.20 to 5.25 GHz, extracted core in the macro | at least 30 | 37.889 | dB | slow_cold | 37.889 | 42.106 | met | extracted core in the macro |
| Series wiring resistance of the capacitor branch, Y tap to Z tap | at most 1 | 0.7253 | ohm | typical | 0.7253 | 0.7253 | met | drawn layout, Magic's resistance extraction |

### 4.1 Release check

`signoff run signoff/budiq.toml --release` holds every row to its bar with
nothing open: signoff/pending is empty, and no row is out of reach. It printed
the following lines (2026-12-21, 1542 s on 8 cores):

```
signoff 1.6c: budiq (models, ihp-sg13g2); logs in build/signoff/budiq
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the macro is analog, so its rows judge transistor benches, the real-number model and the sequencer's own runs
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the macro is analog, so its rows judge transistor benches, the real-number model and the sequencer's own runs
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the macro is analog, so its rows judge transistor benches, the real-number model and the sequencer's own runs
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the macro is analog, so its rows judge transistor benches, the real-number model and the sequencer's own runs
PASS  lock         2 of 2 items passed, 0 s
PASS  spec         24 of 24 items passed, 1261 s
        note: budiq_lna, budiq_bias: simulated from the SPICE netlist, with no layout extracted
        note: supply_power: the specification bounds supply power at the typical corner only
        note: function_typical: the whole circuit is first proven at the typical corner on its own
        note: sequencer_bench: logic is judged by its own simulator at one corner
        note: sequencer_reset: logic is judged by its own simulator at one corner
        note: sequencer_setup_slack: the flow times its own slow and fast corners in one run
        note: sequencer_hold_slack: the flow times its own slow and fast corners in one run
        note: sequencer_routing: the flow routes once, with its own corners
        note: stretch row iip3, missed on the schematic: -14.73 dBm (at least -10) at typical
        note: stretch row powerdown_current, missed on the schematic: 8.320257 uA (at most 1) at fast_cold temp=85
        note: commands that simulate no corner: logic (Icarus runs the sequencer at zero delay, where no corner bears on it), flow (the flow times its own slow and fast corners on one routed layout)
        note: the project's own commands, whose figures are taken as printed: ac, noise, irr, psrr, wake, loop, model, logic and 2 more
N/A   goals        no [[goal]] has a bound
PASS  faults       3 of 3 items passed, 280 s
SIGNOFF PASS budiq: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The drawn core's run, without --release, printed SIGNOFF PASS (lock, parasitic extraction, LVS,
DRC, 3 of 3 spec items and its layout fault; not applicable: LEF, rebuilt
views, goals). "on the schematic" in the notes refers to budiq_lna and
budiq_bias; budiq_qgen is its extracted layout in every macro bench.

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
