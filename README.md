# Current-Input Dual-Slope ADC for SKY130

An 8-bit dual-slope converter for the working-electrode current of an
electrochemical gas-detector chip. It digitises 0 to 2 uA in 520 cycles of a
40 MHz clock (76.9 kS/s) from 1.62 to 1.98 V and -40 to 125 C. The cell
current is integrated for 256 periods and removed again by a 2 uA reference
until the comparator trips, so the code is 128 x ICELL / 1 uA. The capacitor
and the clock cancel, and the gain rests on the 2:1 ratio of a waffle nfet
mirror whose D1 and D2 drain islands each have their own gate ring in one
shared source. A test mode integrates a second 1 uA pin for 512 periods and
de-integrates against D2, so a production tester reads the ratio as
512 / count.

## 1 Block Diagram

```
                  VWE                VCM (1.0 V)
                   |                  |       +---- C_INT 28 pF MIM ----+
 cell --> WE --[ rgc ]-- ICELL --+    |       |                         |
 (I, C_CELL)                     |  [ switches ]-- SUM --[ ota ]--+-----+-- VOUT
 IREF 1 uA -->[ waffle_core ]-- IREF2 --+  |       VCM --(+)      |
 ITEST 1 uA ------------------------------+                       |
 IBIAS 10 uA -->[ bias ]-- VBN, VCASN                             |
 CLK --+-------------------------------------------[ comparator ]-+-- VCM
       |                                                 | CMP
       +--> [ dualslope_seq ] <--------------------------+
              INT_EN TST_EN REF_EN RST_INT WE_PRE --> switches, rgc
              DOUT[8:0] DONE OVR
```

## 2 Results

The table below gives the figures of the last whole sign-off run,
`signoff run signoff/dualslope.toml` at commit 7086cac (SIGNOFF PASS,
42 of 42 rows met, and the three planted faults of that configuration
caught). In that run the waffle core is its extracted layout
(Magic, from build/gds/waffle_core.gds) and every other block, the kit's
standard cells and the sequencer's analog interface are schematic netlists
with nominal devices unless the row says otherwise. The model rows come
from the real-number model with its parameters taken at each corner from
block decks on the same netlists, and its agreement from a transistor
conversions made in the same bench. `signoff run
signoff/waffle_core.toml` at commit f16016f, whose core and bias are the
same, ended SIGNOFF PASS: zero DRC errors in Magic and KLayout, an LVS
match, the extracted ratio row and the planted layout fault caught.

| Figure | Limit | tt | slow_cold | fast_hot | fast_hot_1v62 | fast_hot_rc_high | Netlist |
|---|---|---|---|---|---|---|---|
| Code at 0.25 uA | 32 +-1 (tt), +-3 | 32 | 32 | 32 | 32 | 32 | extracted core |
| Code at 1 uA | 128 +-1 (tt), +-3 | 128 | 128 | 128 | 128 | 128 | extracted core |
| Code at 1.75 uA | 224 +-1 (tt), +-3 | 224 | 224 | 225 | 224 | 225 | extracted core |
| Code at 0 uA, and OVR | 0 and 0 (own rows, F5) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | extracted core |
| Fractional count at 1 uA | 128 +-0.35 (own row, R3) | 127.81 | 127.90 | 127.70 | 127.72 | 127.69 | extracted core |
| Gain error (% FS) | +-1 | -0.15 | -0.11 | -0.22 | -0.21 | -0.22 | extracted core |
| VDDA current (uA) | 200 at tt | 142.8 | 133.1 | 155.8 | 148.9 | 156.0 | extracted core |
| Test-mode ratio error (%) | +-1 at tt | -0.078 | | | | | extracted core |
| Test-mode ratio error, 4 mismatch samples (%) | +-1 (own row) | -0.52 to -0.09 | | | | | extracted core |
| Mirror ratio sigma (%) | 0.6 at tt | 0.339 | | | | | extracted core, 30 seeds |
| Systematic mirror ratio error (%) | +-0.3 (own row) | 0.080 | 0.071 | 0.128 | 0.134 | 0.130 | extracted core |
| OTA loop phase margin (deg) | 60 min | 70.7 | 78.3 | 63.6 | 62.7 | 79.2 | schematic |
| Input loop phase margin (deg) | 60 min | 77.1 | 75.6 | 78.9 | 79.2 | 77.0 | schematic |
| Comparator trip drift after a 1024-period full-scale hold (LSB) | +-0.1 (own row, F1) | -0.045 | -0.058 | -0.051 | -0.051 | -0.038 | schematic |
| Leakage into SUM, full scale across the reset switch (nA) | 0.1 (own row, R7) | 0.001 | 0.001 | 0.024 | 0.076 | 0.024 | schematic |
| Cell current noise over 6.4 us (LSB rms) | 1 (own row, C1) | 0.51 to 0.54 | 0.41 to 0.44 | 0.65 to 0.68 | 0.65 to 0.68 | 0.49 to 0.52 | schematic, .noise estimate, 100 nF and 100 uF |
| WE error at release from 0 V (mV) | 1 (own row, C3) | 0.05 to 0.08 | 0.04 to 0.06 | 0.04 to 0.07 | 0.04 to 0.07 | 0.04 to 0.07 | schematic, 100 nF and 100 uF |
| Waffle / common-centroid worst-angle error | 0.5 (stretch) | 0.230 | | | | | gradient model of the map |
| DNL (LSB) | 0.5 max | 0.032 | 0.032 | 0.014 | 0.017 | 0.017 | model |
| INL (LSB) | 1 max | 0.038 | 0.040 | 0.012 | 0.029 | 0.025 | model |
| Model code less transistor code at 0.25, 1, 1.75 uA | +-1 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | model and extracted core |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | | RTL and model |
| Sequencer routing violations, slack slow / fast (ns) | 0, 0 min | 0, 0.274 / 0.102 | | | | | stock flow, sky130hd |

The VDDA current is the macro's own: the conv bench draws IREF, ITEST and
IBIAS from a bench rail of their own, so they are not in it. The
specification's mirror rows are judged on the extracted core, as it asks.
Each island of the core extracts as four devices, one a side, because
SKY130's rule poly.11 forbids a bend of poly over diffusion; the
specification's "extracts as one device" cannot hold in this kit
(Drawn Waffle Core, section 1). The conv inputs sit on code boundaries (0.25 uA is
exactly 32 counts), so a fractional count near a boundary reads either
code; at fast_hot and fast_hot_rc_high the 1.75 uA conversion reads 225
from a fractional count near 223.5, a residue of the simulator's charge
error on the comparator's held nodes (design review, F14). The model
reads 224 there, and so do the model bench's own transistor conversions,
one converter a run, whose time steps leave less of that residue. The model, its parameters
and its comparison with the transfer run are in Real-Number Model, and the
sequencer's bench and flow in Sequencer and Sequencer Flow. Corners: tt is
tt at 1.8 V and 27 C; slow_cold is ss at 1.62 V and -40 C with high
resistance and capacitance; fast_hot is ff at 1.98 V and 125 C with low
resistance and capacitance; fast_hot_1v62 is fast_hot at 1.62 V. These
four are the locked corners. fast_hot_rc_high, ff at 1.98 V and 125 C with
high resistance and capacitance, is the project's own: a crossing where a
row missed before the bias was mended (design review, F16). The rows
marked "own row" are the project's checks of the design review findings
(Design Review Findings). The runs outside CI (range ends, orders,
overrange, 100 uF, the transfer run, the crossings and the offset run) are
in Transistor Runs Outside CI and Crossings Beyond the Locked Corners.

## 3 Use

Two commands do all the set-up on a fresh machine of the project's kind.

    make         # checks the tools, builds, runs the model at tt
    make test    # what CI runs: unit tests and signoff run on every configuration

`make` runs the model's block decks at the typical corner, takes the
model's parameters from them, and prints the parameters, the model's codes
at 0.25, 1 and 1.75 uA and its DNL and INL, in about a minute. The
transfer curve is left in build/model/spec/model_only/tt/transfer.csv.
`make conv` runs the transistor conversion set at tt (about 15 minutes).

The project needs these tools on PATH, all of which come with the machine
image: ngspice with XSPICE and its Icarus bridge (d_cosim with ivlng),
Icarus Verilog, Magic, netgen, KLayout and `signoff`, the project's
sign-off tool. `make deps` checks each and stops with a message when one
is missing, and installs the Python packages that the project imports
(numpy, pytest, gdstk, klayout, matplotlib). The SKY130 PDK is taken from
PDK_ROOT, and the sequencer's flow is the machine's OpenROAD-flow-scripts in
FLOW_HOME.
`signoff run signoff/dualslope.toml` judges every row of the specification
at every corner, and `signoff run signoff/waffle_core.toml` judges the
drawn core's DRC, LVS and its own row. Only a last line of SIGNOFF PASS is
signed off; while rows stand open on the pending list it ends SIGNOFF OPEN.

Longer runs stay outside CI, and their results are recorded in the
documents Transistor Runs Outside CI and Crossings Beyond the Locked
Corners in doc/:

| Target | What it runs |
|---|---|
| `make model` | the model at tt from its block decks, without the transistor set |
| `make conv` | the transistor conversion set at 0.25, 1 and 1.75 uA at tt |
| `make flow` | the sequencer through the stock OpenROAD flow, slack and violations |
| `make plots` | the datasheet's plots from runs at tt |
| `make layout`, `make layout-check`, `make layout-png` | the drawn core, its island check against the map, its picture |
| `make offset-mc` | the offset left at charge balance, 30 fixed seeds at tt |
| `make range`, `make orders`, `make overrange` | codes 1 and 255 and above full scale; two conversions in a row; 8 uA then 1 uA |
| `make conv-100u` | the conversion set with C_CELL 100 nF and 100 uF |
| `make transfer` | twelve currents from 0 to 2 uA at each locked corner, with the model's codes beside them |
| `make crossings` | each block's short benches and a conversion set beyond the locked corners |

Give `RUN_JOBS=N` for N parallel simulations.

## 4 Layout of the Repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block; waffle_core.spice is generated by design/waffle.py |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the real-number model of the analog macro in SystemVerilog |
| benches/ | ngspice decks, the command benches (gradient, model, seq_sim, seq_flow) with their testbenches, the transfer table script, and the configurations of the runs outside CI (runs.toml, crossings.toml) |
| flow/ | the sequencer's settings and constraints for the stock OpenROAD flow |
| design/ | gm/ID tables, sizing scripts, the island map and the gradient model |
| layout/ | the drawn core's gdstk script, its island check and its picture |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | the datasheet with its plots and their script, design notes with the failures met, the design review findings, recorded runs and bench times |
| tests/ | tests of the project's own measurement code, layout check and scripts; tests/faults/ holds the planted faults |
