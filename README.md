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
 rf_p ─Lg─┐ budiq_lna        dp ┌──────────────── budiq_qgen ─────────────────┐
          ├ cascode, Ls ───────►│ SF─la─L─X─R─Y─Cm1─┤var├─Cm2─Z─r'─SF◄─ dn   │
 rf_n ─Lg─┘ Ld to vdd      dn   │        │     │ │   vc    vw   │             │
                                │       SF    SF SF            SF  (AC-coupled)│
                                │       i_p  i_n q_p          q_n            │
                                └──────────────────────────────────────────────┘
 budiq_bias  constant gm, start-up, power-down ──► ibias, vbn, vbo, vw
 budiq_seq   pd ─► synchroniser ─► bias_en ─► pre ─► ready     (100 MHz, clock gated)
```

The seven inductors (Lg, Ls and Ld on each side, and L) are lumped models with
a Q of 10 at 5.2 GHz and sit in the top level, outside the blocks.

## 2 Ports

The macro's ports are listed in the following table.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal |
| rf_p, rf_n | input | RF input, 100 ohm differential, AC-coupled inside |
| i_p, i_n, q_p, q_n | output | I and Q to the mixers, each loaded with 50 fF |
| vc | analog input | varactor control, set per subband |
| clk | input | 100 MHz sequencer clock |
| rst_n | input | asynchronous reset, active low |
| pd | input | power-down request, 1 = powered down |
| ready | output | 1 once gain and phase have settled |

## 3 Results

RESULTS

## 4 Use

The circuits are hand-written SPICE in spice/, one block a file, and the
sequencer is SystemVerilog in rtl/. `make` synthesises the sequencer with Yosys
to sg13g2 standard cells and writes it as a SPICE subcircuit of the kit's
cells. One bench at one corner runs with

    make bench BENCH=ac CORNER=typical

and every test, including the whole sign-off, with

    make test

which is what CI runs (.ci/run).

## 5 Tools

The project needs ngspice 45 with the kit's OSDI models, Yosys with read_slang,
the IHP SG13G2 PDK under $PDK_ROOT, Python 3 with NumPy and pytest, and
`signoff`, the sign-off command installed on the machine. `signoff run
signoff/budiq.toml` judges every row of the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. Rows and parts not met or not yet
built are listed with their reasons in signoff/pending.
