# gotfir

gotfir is a hard macro for a sensor-interface chip on IHP SG13G2. It is a first-order,
single-bit, fully differential continuous-time delta-sigma modulator that converts a 10 kHz
band to a 10 MHz bitstream. Its feedback DAC is an 8-tap FIR filter whose taps spread each
feedback step over eight half-shifted periods, so a timing error of a clock edge integrates a
small step instead of a full-scale one and clock jitter costs far less than with an NRZ DAC.
A compensation tap set from the same flip-flop chain restores the first-order noise transfer
function despite the FIR and half-cycle delays ("Delta-Sigma Modulator Design Using a
Memristive FIR DAC", sections II.B and III). A power-down pin stops the clock and every bias,
and a wake-up sequencer raises `valid` once the loop has settled.

```
            +-------------------------- comp_sum <------------------+
            |   (rhigh Rs from the integrator, Rff from the input,   |
            |    Rc(i) from 16 compensation drivers on vref)          |
 inp/inn ---+--> tap_array --> integrator --> sa/sb --> quantizer --> fir_dac --> dout
            |    (Rin, 16 rppd main taps,  (Miller OTA,   (StrongARM,  (8 sg13g2_dfrbp_1,
            |     16 drivers on vref)       2 x 20 pF)     NOR latch)   16 parking NANDs)
            |        ^                                                    |
            |        +----------------------- main tap gates -------------+
 clk, pd ------> clocking (pd stops clk, lgcp gate on run) --> sequencer --> valid
                                           bias (beta multiplier, 5 uA) --> integrator
```

## Results

The figures below are from `signoff run signoff/gotfir.toml` in the CI run of commit 4a45a41
(`bash .ci/run` on a fresh clone), at the corners of the specification: typical (tt, 1.2 V,
27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs
passives). Every bench that holds the tap array simulates its extracted netlist (Magic,
capacitance only), and every other cell comes from its schematic, so each figure is from the
schematic with the extracted tap array, except the two tap rows, which hold the extracted array
alone, the SNDR row, which is from the model fed by block runs on the same netlists, and the
sequencer's rows. signoff writes the same table to build/signoff/gotfir/spec/table.md, and
`make datasheet` writes doc/datasheet.md from it.

| Row of the specification | Limit | Worst figure | Where | Bench |
|---|---|---|---|---|
| SNDR at -6 dBFS, 2 ns rms jitter (model) | 56 dB or more | 70.66 dB | slow_cold | model |
| SNDR stretch goal (model, printed only) | 62 dB or more | 70.66 dB | slow_cold | model |
| data-valid after power-down release, +0.5 FS | 5 us or less | 3.90 us | slow_cold | wakeup |
| recovered input, 256 cycles after valid, +0.5 FS | 1% FS or less | 0.239% FS | fast_hot | wakeup |
| recovered input at -0.25 FS | 1% FS or less | 0.093% FS | typical | typical |
| model against transistors, +0.5 FS | 1% FS or less | 0.045% FS | slow_cold | wakeup |
| active power, all supplies and vref | 1.6 mW or less | 0.337 mW | typical | wakeup |
| OTA phase margin in the integrator | 60 degrees or more | 64.8 degrees | fast_hot | ota_loop |
| OTA unity-gain bandwidth in the integrator | 30 MHz or more | 37.4 MHz | slow_cold | ota_loop |
| OTA unity-gain bandwidth, worst of 50 samples (own row) | 30 MHz or more | 31.9 MHz | slow_cold | ota_loop |
| common-mode loop phase margin | 60 degrees or more | 69.7 degrees | fast_hot | cm_loop |
| supply rejection at 10 kHz, worst of 50 samples | 50 dB or more | 64.0 dB | slow_cold | psrr |
| centre of the held integrator against full scale, worst of 50 samples (own row) | 0.76% FS or less | 0.251% FS | fast_hot | psrr |
| bias start-up to within 5% | 1.5 us or less | 0.110 us | fast_hot | bias_start |
| power-down current at 85 C | 2 uA or less | 0.870 uA | fast_hot | powerdown |
| decisions lost by the quantizer and chain (own row) | 0 | 0 | every corner | quantizer |
| worst tap weight error, worst of 50 samples (own row) | 0.5% or less | 0.228% | slow_cold | tap_weights |
| tap weight sum error, worst of 50 samples (own row) | 0.2% or less | 0.132% | slow_cold | tap_weights |
| sequencer testbench failures, RTL and gates, alone and in the model | 0 | 0 | Icarus | sequencer |
| sequencer outputs unknown after reset | 0 | 0 | Icarus | sequencer |
| sequencer setup slack, slow and fast, 5% derate | 0 ns or more | 88.72 ns | routed | sequencer_flow |
| sequencer hold slack, slow and fast, 5% derate | 0 ns or more | 0.125 ns | routed | sequencer_flow |
| sequencer detailed-routing violations | 0 | 0 | routed | sequencer_flow |

Every row is met. The four planted faults were caught in the same run: Miller capacitors drawn
at a tenth of their width took the OTA's phase margin to -13.1 degrees at fast_hot, compensation
resistors drawn in reverse order took the model's SNDR to 51.3 dB at fast_hot, the BIAS state
counted one cycle short gave 40 failures in the sequencer's testbenches (2 each on the RTL and
the gates alone, 18 each inside the model), and the tap segment left out of the drawn array took
the weight error to 14.28%.

| Model at -6 dBFS, 2 ns rms jitter | typical | slow_cold | fast_hot |
|---|---|---|---|
| SNDR, 8-tap FIR DAC | 73.17 dB | 70.66 dB | 71.91 dB |
| SNDR, one NRZ tap | 48.04 dB | 48.61 dB | 47.44 dB |
| recovered +0.5 FS, model | 0.49817 | 0.49848 | 0.49743 |
| recovered +0.5 FS, transistors | 0.49831 | 0.49893 | 0.49761 |
| model against transistors | 0.014% FS | 0.045% FS | 0.018% FS |

| Wake-up run, +0.5 FS | typical | slow_cold | fast_hot |
|---|---|---|---|
| data-valid after release | 3.8955 us | 3.8958 us | 3.8954 us |
| recovered error | 0.169% FS | 0.107% FS | 0.239% FS |
| current from vdd | 254.8 uA | 172.1 uA | 344.3 uA |
| current from vref | 39.2 uA | 33.4 uA | 49.2 uA |
| power | 0.337 mW | 0.213 mW | 0.494 mW |

The wake-up and typical runs complete at every corner. The recovered figures are taken with
each input driven from a 50 ohm source with 1 pF of pad at the pin. That source sets most of the
error: against the tap array's input resistance it shifts the recovered input by about 0.35% of
the input at typical, 0.23% at slow_cold and 0.49% at fast_hot (design notes, Whole-modulator
runs at the ends of the input range). A stiffer source gives a smaller error.

In power-down each input draws 16.4 uA at typical and 20.1 uA at fast_hot from its source,
through the parked taps and the feedforward resistors (powerdown bench, 85 C). That current is
not a supply current and is not counted in the power-down row.

Rows that are not met or not built are listed in signoff/pending, which CI prints.

## Real-number model

The model in model/ is SystemVerilog with real-valued ports, one module a block, and runs in
Icarus Verilog. Icarus was chosen because the model is event-driven with real delays and
real-valued ports, which Icarus runs straight from source in about 45 s for 262144 cycles, and
because the sequencer's testbench already runs there. The top level, gotfir_model, holds the
sequencer's own RTL, so the model wakes up through the same states as the macro.

| Module | Block | Equation or behaviour |
|---|---|---|
| input_network | 50 ohm source against the pin | pin = source / (1 + Rsource (1/Rin + 1/Rff)) |
| integrator | OTA and integrating capacitors | tau dx/dt = pin - v + 2 (Vos + vdd noise / PSRR) / vref - 2 x / A, then a lag of 1/(2 pi UGB) |
| summer | compensation taps and summing resistors | q = x + ff pin - sum c(i) y(i) |
| quantizer | StrongARM and SR latch | sign of q at the rising edge of the gated clock, out after the measured delay |
| fir_dac | chain and main taps | 8 flip-flops on the falling edge, cleared until run, v = sum h(i) y(i) |
| clock_path | clock stop and gate | pd stops the clock, run gates it through a latch |

Between events every input of the integrator is constant, so each step is solved exactly. The
model bench (`benches/model.py`) runs the block decks of `benches/blocks.py` at the corner that
signoff gives (OTA gain, loop unity-gain bandwidth and offset from the ota_loop arrangement,
supply rejection from psrr, quantizer delay, main tap weights of the extracted array, summing
weights of comp_sum, Rin, Rff and the integrating capacitance), prints them and the model
parameters made from them, and then runs the model with 2 ns rms of white jitter on every clock
edge and 10 mV rms of white supply noise drawn once a cycle, both from fixed seeds. The input is
0.5 FS at the source at 1029.97 Hz (bin 27 of 262144, coherent), behind 50 ohm. sndr_db is
taken over 10 kHz with a four-term Blackman-Harris window. The same run with one NRZ tap of the
same full scale, and the compensation that its loop needs, gives sndr_nrz_db.

```
make model                               # the model bench at every corner
python3 scripts/model_run.py --dc 0.5    # design weights and an ideal OTA, prints the recovered input
```

The wake-up bench (`benches/wakeup.py`) runs the whole modulator on transistors, then the block
decks and the model at the same corner and input with no jitter, recovers both inputs with the
same estimator and prints model_gap_pct_fs.

## Set-up

The kit is read from `$PDK_ROOT/ihp-sg13g2` and the OpenROAD flow from `$FLOW_HOME`. ngspice,
xschem, netgen, Magic, Yosys, Icarus Verilog, OpenROAD and the sign-off command `signoff` must be
on the PATH, and Python 3 needs numpy, pytest, matplotlib (for `make datasheet`) and the klayout
module (the Makefile's KLAYOUT_PYTHON names another interpreter that has it). `make figures` also
needs rsvg-convert (Debian's librsvg2-bin) and pngquant. .ci/run installs the Debian and Python
packages among these. Each target first checks for the kit, tools and modules that it uses
(scripts/need.sh) and stops with a message that names whatever is missing.

```
make help                  # the targets and their typical times
make typ VIN=0.25 PD=0     # whole modulator at typical, prints the recovered input and its error
make check                 # the test command: unit tests, then signoff run on every configuration
```

`make typ` takes VIN in units of full scale (-1 to +1, the differential reference rail) and PD
as 0 or 1. A value that is not a number or lies out of range stops with an error before anything
is built. It builds the netlists and the tap array layout, prints a line as each phase starts,
runs the typical bench at VIN in build/signoff/typ, and ends with the figures of that run, each
line naming the level: valid time, density of ones, supply and reference currents, power, the
integrator's peak, the longest run of equal decisions, and the recovered input with its error
against VIN. With PD=1 it runs the power-down bench at typical and 27 C instead. `make corners`
runs every bench at every corner, `make mc` runs the 50-sample mismatch sets of psrr,
tap_weights and ota_loop, `make netlist` writes every netlist under build/, `make figures`
redraws the OTA figure in doc/ from its schematic, and `make clean` removes build/.
`make layout` draws the tap array (see Layout), `make model` runs the model bench at every
corner (see Real-number model), and `make datasheet` writes doc/datasheet.md and its plots from
the last `signoff run signoff/gotfir.toml` (DATASHEET_RUN names another run folder). JOBS=N limits
every signoff call of a target to N cores.

Generated files are committed beside their generators (scripts/taps.py, scripts/clock.py and
scripts/mksch.tcl). Make writes each into build/generated and replaces the committed copy only
when its text differs, so a fresh clone rewrites none of them.

Longer runs are kept out of CI, and the design notes record their figures. `make psrr-zeros`
runs psrr with the DAC held at all zeros, 50 samples at slow_cold. `make crossings` runs the
shortest bench of each block at the crossings of the ranges that the three corners leave out,
from signoff/crossings/crossings.toml. `make -j4 levels` runs the whole modulator at typical at
-0.75, -0.25, +0.25 and +0.75 FS, and `make -j2 swing` runs it at +0.8 FS at slow_cold and
-0.8 FS at fast_hot, where the integrator swings most. Each of these whole-modulator runs took
15 to 17 minutes with six at once on 8 cores, and every figure met its row. These figures were
taken before the wake-up bench also ran the model.

## Sequencer

The sequencer in rtl/sequencer.sv is synthesized by Yosys (scripts/synth.tcl) to the kit's cells
for the transistor runs. Its testbench (tests/sequencer/sequencer_tb.sv) releases pd in the low
and in the high half of the clock, checks every state, its length in cycles and every output
after each rising edge, powers down from VALID and from the middle of FILL, and on the RTL forces
every state code and count to check that each unused one falls to OFF. It runs on the RTL and on
the synthesized gates with the kit's Verilog models, and counts an unknown output after reset
apart.

A second testbench (tests/sequencer/modulator_tb.sv) puts the same RTL, and then the same gates,
inside the behavioural modulator (gotfir_model with the design weights and an ideal OTA, from
`scripts/model_run.py --plusargs`) with a 0.25 FS input. After every rising edge it checks the
state and its length, that the integrator is shorted in OFF, BIAS and FILL and moves in SETTLE,
that the chain and dout are cleared while run is low, that the comparator is clocked only while
run is high and exactly 8 times in FILL, and that the 256 decisions after valid have a ones
density within 8/256 of the input. pd is raised in the middle of each of BIAS, FILL, SETTLE and
VALID, in each half of the clock, and either held for three cycles or released again 20 ns later
in the same cycle, and every release after it must run the whole sequence again. A release in
the high half of the clock cuts a runt edge that the first synchronizer stage takes, so BIAS
starts 2 cycles after such a release and 3 after one in the low half, and this bench checks
which.

`scripts/sequencer_flow.tcl [FOLDER]` runs the kit's stock OpenROAD flow on the sequencer from
its RTL, in a folder outside the project, with flow/config.mk and flow/sequencer.sdc: a 10 MHz
clock, pd as an asynchronous input with no timed path (the clock is stopped by pd and its
release is synchronized), a 5% derate, and the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty files of the kit. It routes on a die of 100 x 100 um and prints the worst setup and hold
slack over both corners and the detailed-routing violations.

The whole-modulator runs simulate the Yosys netlist, not the routed one, because OpenROAD writes
the ports of the routed netlist in alphabetical order, the levels above connect the sequencer by
position, and the SPICE converter does not yet restore the order. The routed netlist adds three
clock buffers, six port and repair buffers and a tie cell to the 50 cells of the Yosys netlist.

## Layout

The tap array is drawn by layout/tap_array.tcl, a Magic script that reads the resistor lengths
and segment counts from cells/taps.tcl, and scripts/extblock.py then adds the EXTBlock layer
that Magic leaves out of rppd. It holds Rin and the 16 main taps as 172 rppd columns of 2 um at
a pitch of 3 um, interdigitated in a common-centroid order between two dummy columns at each
end, and the 16 drivers in a row below them between the vss and vref rails. Each Rin is two
parallel strings of two 192.6 um segments in the eight centre columns, four times the area of a
single string, because the mismatch of Rin sets the sum of the tap weights. The array measures
533.0 x 259.3 um (138,207 um2, from `signoff run signoff/tap_array.toml` on the extracted
layout).

![tap array](doc/tap_array_layout.png)

```
make layout                    # GDS in build/layout, own rule script, then DRC, LVS and extraction
make doc/tap_array_layout.png  # the picture above, drawn from the GDS
signoff run signoff/tap_array.toml
```

signoff checks the array with the kit's DRC deck (antenna and density rules are not run), netgen
LVS, and its weight row on the extracted netlist. scripts/rules.py measures two rules of the kit
on the same GDS: the largest distance from N+ active outside an n-well to a substrate tie
(LU.b, 20 um) and the space beside wide metal (M1.e, Mn.e, M1.f and Mn.f, TM2.bR). It prints the
worst figure and the violations of each and fails on any violation.

| Figure (extracted array) | Value |
|---|---|
| DRC errors | 0 |
| LVS | unique match |
| worst tap weight error, typical, slow_cold, fast_hot | 0.027%, 0.039%, 0.035% |
| tap weight sum error, typical, slow_cold, fast_hot | 0.020%, 0.041%, 0.038% |
| worst tap weight error of 50 mismatch samples, typical, slow_cold, fast_hot | 0.217%, 0.228%, 0.224% |
| worst tap weight sum error of 50 mismatch samples, typical, slow_cold, fast_hot | 0.112%, 0.132%, 0.129% |
| largest distance from N+ active to a substrate tie | 11.10 um |
| space beside wide Metal1 over a run above 1 um | 5.17 um |

The first weight row is from `signoff run signoff/tap_array.toml` and the two mismatch rows
from `signoff run signoff/gotfir.toml`, both in the CI run of commit c3b2522, and the sum row
from `signoff sim signoff/tap_array.toml tap_weights`.

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and does not contain.
`signoff run signoff/gotfir.toml` runs every bench at the corners of the specification and
holds each figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has failed only on items listed in signoff/pending, each with its
reason, and CI prints that list.

The limits are those of the specification, in signoff/gotfir.limits.toml, a copy of the locked
file that is never edited here. Benches are plain ngspice decks in benches/, except wakeup,
model, psrr and cm_loop, commands that write their own decks, and the two sequencer benches.
`benches/sequencer.tcl` runs both sequencer testbenches in Icarus on the RTL and on the
synthesized gates and prints the sums of failures and unknown outputs, and
`scripts/sequencer_flow.tcl` runs the kit's stock OpenROAD flow (see Sequencer). cm_loop copies the ota from the netlist under
test with the gate of its common-mode pair on a port of its own, because the common-mode loop
closes inside that cell.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | descriptions of the regular leaf cells (int_cap, tap_array, comp_sum), each device with the reason for its size, and taps.tcl (generated by scripts/taps.py) |
| xschem/ | leaf schematics: ota, strongarm and bias drawn by hand with the reason for each size beside its device, the regular cells generated from cells/ by scripts/mksch.tcl |
| spice/ | hand-written levels above the leaves (integrator, quantizer, fir_dac, clocking, gotfir) and taps.spice (generated by scripts/taps.py) |
| rtl/ | the wake-up sequencer in SystemVerilog |
| model/ | the real-number model in SystemVerilog, one module a block, and its testbench |
| flow/ | the OpenROAD flow's configuration and constraints of the sequencer |
| layout/ | the Magic script that draws the tap array |
| scripts/ | the tap script, the bench clock writer, the DC estimator, the schematic writer, the netlist comparison of leaf cells, synthesis, the SPICE converter of the sequencer, the EXTBlock step, the own rule script, the layout picture, the model runner, the SNDR routine, the sequencer's flow script and the datasheet writer |
| benches/ | ngspice decks, the clock of the whole-modulator decks (clock.sp, generated by scripts/clock.py), the wakeup, model, psrr and cm_loop commands, the block decks of the model, the sequencer bench and the recovery of whole-modulator figures |
| tests/ | unit tests, test inputs in tests/cases, planted faults in tests/faults, the sequencer's testbenches |
| signoff/ | the sign-off configuration, the locked limits, the list of open items and the crossings configuration, which CI does not run |
| doc/ | design review, design notes, the datasheet and its plots (made by `make datasheet`), the OTA schematic figure (made by `make figures`) and the picture of the tap array layout |

## CPU time

Measured in the CI run of commit 4a45a41 (`bash .ci/run` on a fresh clone, 8 cores), as the wall
time of each single-threaded run or command from its first file to its last, which bounds its
CPU time. The runs of `signoff run signoff/gotfir.toml` took 134 minutes in all, before the
planted faults.

| Bench | Runs | Minutes in all | Longest run, minutes |
|---|---|---|---|
| wakeup | 3 | 67.6 | 22.7 |
| typical | 1 | 22.1 | 22.1 |
| psrr | 150 | 16.0 | 0.2 |
| powerdown | 3 | 8.4 | 3.1 |
| model | 3 | 7.4 | 2.5 |
| ota_loop | 53 | 5.8 | 0.3 |
| quantizer | 3 | 2.9 | 1.1 |
| tap_weights | 150 | 2.0 | 0.0 |
| sequencer_flow | 1 | 1.1 | 1.1 |
| cm_loop | 3 | 0.3 | 0.1 |
| bias_start | 3 | 0.1 | 0.0 |
| sequencer | 1 | 0.0 | 0.0 |

The wake-up run, whole modulator and then the block decks and the model, is the longest at
22.7 minutes at one corner. The model bench, block decks included, took at most 2.5 minutes at a
corner, and the sequencer's flow 1.1 minutes. These runs shared the 8 cores, so each took longer
than alone (17.6 minutes for the whole-modulator run in an earlier CI run).
