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

The figures below are from `signoff run signoff/gotfir.toml` in the CI run of commit 5ee3ecb
(`bash .ci/run` on a fresh clone with an empty HOME), at the corners of the specification:
typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V,
85 C, bcs passives). Every bench that holds a drawn block (the tap array, int_cap and the OTA)
simulates its extracted netlist (Magic, capacitance only), and the other cells (bias, comp_sum,
strongarm) come from their schematics. signoff labels its rows "on the schematic" because those
cells are not drawn. The SNDR row is from the model fed by block runs on the same netlists, and
the sequencer's rows come from Icarus and the flow. signoff writes the same table to
build/signoff/gotfir/spec/table.md, and `make datasheet` writes doc/datasheet.md from the run. The
committed datasheet is from the same command on commit 508ae70, whose figures equal these.

| Row of the specification | Limit | Worst figure | Where | Bench |
|---|---|---|---|---|
| SNDR at -6 dBFS, 2 ns rms jitter, circuit noise included (model) | 56 dB or more | 70.78 dB | slow_cold | model |
| SNDR stretch goal (model, printed only) | 62 dB or more | 70.78 dB | slow_cold | model |
| data-valid after power-down release, +0.5 FS | 5 us or less | 2.90 us | slow_cold | wakeup |
| recovered input, 256 cycles after valid, +0.5 FS | 1% FS or less | 0.236% FS | fast_hot | wakeup |
| recovered input at -0.25 FS | 1% FS or less | 0.088% FS | typical | typical |
| model against transistors, +0.5 FS | 1% FS or less | 0.046% FS | slow_cold | wakeup |
| active power, all supplies and vref | 1.6 mW or less | 0.337 mW | typical | wakeup |
| OTA phase margin in the integrator | 60 degrees or more | 65.4 degrees | fast_hot | ota_loop |
| OTA unity-gain bandwidth in the integrator | 30 MHz or more | 38.5 MHz | slow_cold | ota_loop |
| OTA unity-gain bandwidth, worst of 50 samples (own row) | 30 MHz or more | 36.5 MHz | slow_cold | ota_loop |
| OTA loaded gain, least of the centre and each output 0.1 V off it (own row) | 62 dB or more | 62.27 dB | fast_hot | ota_loop |
| common-mode loop phase margin | 60 degrees or more | 67.5 degrees | fast_hot | cm_loop |
| supply rejection at 10 kHz, worst of 50 samples | 50 dB or more | 65.2 dB | slow_cold | psrr |
| centre of the held integrator against full scale, worst of 50 samples (own row) | 0.76% FS or less | 0.192% FS | fast_hot | psrr |
| input-referred circuit noise, 229 Hz to 10 kHz, .noise estimate (own row) | 40 uV rms or less | 12.3 uV rms | fast_hot | noise |
| bias start-up, reference and the OTA's supply within 5% | 1.5 us or less | 0.514 us | slow_cold | bias_start |
| power-down current at 85 C | 2 uA or less | 0.925 uA | fast_hot | powerdown |
| decisions lost by the quantizer and chain (own row) | 0 | 0 | every corner | quantizer |
| integrator peak after valid, each output (own row) | 0.08 V or less | 0.063 V | fast_hot | wakeup |
| longest run of equal decisions after valid, model's plus one less the transistors' (own row) | 0 or more | 1 | every corner | wakeup |
| worst tap weight error, worst of 50 samples (own row) | 0.5% or less | 0.169% | slow_cold | tap_weights |
| tap weight sum error, worst of 50 samples (own row) | 0.2% or less | 0.137% | slow_cold | tap_weights |
| sequencer testbench failures, RTL and gates, alone and in the model | 0 | 0 | Icarus | sequencer |
| sequencer outputs unknown after reset | 0 | 0 | Icarus | sequencer |
| sequencer setup slack, slow and fast, 5% derate | 0 ns or more | 88.66 ns | routed | sequencer_flow |
| sequencer hold slack, slow and fast, 5% derate | 0 ns or more | 0.123 ns | routed | sequencer_flow |
| sequencer detailed-routing violations | 0 | 0 | routed | sequencer_flow |

Every row is met, and all four configurations (gotfir, tap_array, int_cap and ota) ended in
SIGNOFF PASS. The planted faults were caught in the same run: Miller capacitors drawn in the
OTA's layout at a tenth of their width took the integrator's phase margin to -8.1 degrees at
fast_hot, compensation resistors drawn in reverse order took the model's SNDR to 50.4 dB at
slow_cold, the BIAS state counted one cycle short gave 40 failures in the sequencer's
testbenches, the tap segment left out of the drawn array took the weight error to 14.28%, and
Miller capacitors drawn at half their area took the OTA's own phase margin to 40.8 degrees at
fast_hot.

| Model at -6 dBFS, 2 ns rms jitter | typical | slow_cold | fast_hot |
|---|---|---|---|
| SNDR, 8-tap FIR DAC, circuit noise included | 72.62 dB | 70.78 dB | 71.28 dB |
| SNDR, one NRZ tap | 47.44 dB | 48.35 dB | 47.38 dB |
| recovered +0.5 FS, model | 0.49818 | 0.49849 | 0.49769 |
| recovered +0.5 FS, transistors | 0.49832 | 0.49894 | 0.49764 |
| model against transistors | 0.013% FS | 0.046% FS | 0.004% FS |

| Wake-up run, +0.5 FS | typical | slow_cold | fast_hot |
|---|---|---|---|
| data-valid after release | 2.8957 us | 2.8958 us | 2.8956 us |
| recovered error | 0.168% FS | 0.106% FS | 0.236% FS |
| current from vdd, sequencer core included | 254.8 uA | 175.3 uA | 334.9 uA |
| of which the sequencer core, from its own run | 2.67 uA | 2.32 uA | 3.52 uA |
| current from vref | 39.7 uA | 33.8 uA | 49.7 uA |
| power | 0.337 mW | 0.216 mW | 0.482 mW |
| integrator peak after valid, each output | 60.2 mV | 48.3 mV | 63.2 mV |
| longest run of equal decisions, transistors and model | 3 and 3 | 3 and 3 | 4 and 4 |

| Integrator and bias | typical | slow_cold | fast_hot |
|---|---|---|---|
| OTA unity-gain bandwidth, phase margin | 46.3 MHz, 69.8 deg | 38.5 MHz, 72.8 deg | 53.2 MHz, 65.4 deg |
| OTA loaded gain, least of centre and 0.1 V off it | 67.2 dB | 70.1 dB | 62.3 dB |
| OTA supply current | 234.0 uA | 158.8 uA | 309.1 uA |
| common-mode loop crossing, phase margin | 4.0 MHz, 70.5 deg | 3.3 MHz, 71.3 deg | 4.6 MHz, 67.5 deg |
| reference current | 4.98 uA | 3.43 uA | 6.52 uA |
| reference within 5% after the release | 0.161 us | 0.176 us | 0.058 us |
| OTA supply within 5% after the release (bias_start row) | 0.461 us | 0.514 us | 0.477 us |
| OTA output common mode and bias lines settled (ready_us) | 0.919 us | 1.253 us | 0.663 us |

| Noise bench, referred to the source behind 50 ohm | typical | slow_cold | fast_hot |
|---|---|---|---|
| in band, 229 Hz to 10 kHz | 11.51 uV rms | 10.30 uV rms | 12.26 uV rms |
| density at 10 Hz | 1719 nV/rtHz | 1528 nV/rtHz | 1837 nV/rtHz |
| density at 1 kHz | 178 nV/rtHz | 159 nV/rtHz | 190 nV/rtHz |
| density at 10 kHz | 71.4 nV/rtHz | 64.5 nV/rtHz | 75.6 nV/rtHz |

ngspice's devices are silent in transient, so the circuit noise is an estimate from .noise of the
held integrator at its centre, and the model adds it at the input (see Real-number model). The
flicker noise of the OTA's input pair sets most of it. In the model the white noise on vref that costs
1 dB of SNDR at slow_cold is about 1303 nV/rtHz, 130 uV rms in 10 kHz (scripts/vref_noise.py on the model bench's block figures
of the same CI run, run by `make datasheet`; design notes, Noise on vref).

The wake-up and typical runs complete at every corner. The recovered figures are taken with
each input driven from a 50 ohm source with 1 pF of pad at the pin. That source sets most of the
error: against the tap array's input resistance it shifts the recovered input by about 0.35% of
the input at typical, 0.23% at slow_cold and 0.49% at fast_hot (design notes, Whole-modulator
runs at the ends of the input range). A stiffer source gives a smaller error.

In power-down each input draws 16.4 uA at typical and 20.1 uA at fast_hot from its source,
through the parked taps and the feedforward resistors (powerdown bench, 85 C). That current is
not a supply current and is not counted in the power-down row.

Rows that are not met or not built are listed in signoff/pending, which CI prints. It holds one
row of the project's own, out of reach: a margin of 50 mV over saturation for each second-stage
device and cascode with each output 0.1 V off centre, which the model's saturation voltage in
weak inversion does not allow under a 0.3 V output (best figure -0.030 V at fast_hot, from a
scratch copy of ota_loop on the OTA's schematic; design notes, Cascode headroom). The loaded gain that the cascode serves is held by its own row.

## Real-number model

The model in model/ is SystemVerilog with real-valued ports, one module a block, and runs in
Icarus Verilog. Icarus was chosen because the model is event-driven with real delays and
real-valued ports, which Icarus runs straight from source in about 45 s for 262144 cycles, and
because the sequencer's testbench already runs there. The top level, gotfir_model, holds the
sequencer's own RTL, so the model wakes up through the same states as the macro.

| Module | Block | Equation or behaviour |
|---|---|---|
| input_network | 50 ohm source against the pin | pin = source / (1 + Rsource (1/Rin + 1/Rff)) |
| integrator | OTA and integrating capacitors | tau dx/dt = pin - v + (2 Vos + vdd / PSRR) / vref - 2 x / A, then a lag of 1/(2 pi UGB) |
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
edge, 10 mV rms of white supply noise drawn once a cycle and the circuit noise of the noise bench
at the same corner, all from fixed seeds. The circuit noise is the fitted density of that bench
(a white level and a 1/f corner), drawn as a seeded sequence of one value a period and added to
the source ahead of the 50 ohm divider. The factor 2 on the offset is the noise gain at the
virtual ground. The supply term has none, because the psrr bench refers its figure to the input. The input is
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

On a fresh clone of commit aa9d257 with an empty HOME, `make typ VIN=0.25 PD=0` built the
netlists and the three layouts and ended in 10.1 minutes with recovered_fs = 0.249141, an error
of 0.086% FS, and no tracked file changed.

`make typ` takes VIN in units of full scale (-1 to +1, the differential reference rail) and PD
as 0 or 1. A value that is not a number or lies out of range stops with an error before anything
is built. It builds the netlists and the three layouts, prints a line as each phase starts,
runs the typical bench at VIN in build/signoff/typ, and ends with the figures of that run, each
line naming the level: valid time, density of ones, supply and reference currents, power, the
integrator's peak, the longest run of equal decisions, and the recovered input with its error
against VIN. With PD=1 it runs the power-down bench at typical and 27 C instead. `make corners`
runs every bench at every corner, `make mc` runs the 50-sample mismatch sets of psrr,
tap_weights and ota_loop, `make netlist` writes every netlist under build/, `make figures`
redraws the OTA schematic figure and the layout pictures in doc/, and `make clean` removes build/.
`make layout` draws the tap array, int_cap and the OTA (see Layout), `make model` runs the model bench at every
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
taken before the wake-up bench also ran the model, on the tap array before its redraw for wire
resistance and with the sequencer on transistors, and these runs were not repeated since.

## Sequencer

The sequencer in rtl/sequencer.sv steps from OFF through BIAS (11 cycles), FILL (8) and SETTLE
(8) to VALID, 2 or 3 cycles after the release of pd. BIAS is twice the slowest start of the bias
reference and the OTA's supply that bias_start measures at the three corners (0.514 us at
slow_cold in the CI run of commit 5ee3ecb, bias schematic, drawn blocks extracted), so data-valid comes about 29 cycles after the release. It is synthesized by Yosys
(scripts/synth.tcl) to the kit's cells for the transistor runs. Its testbench (tests/sequencer/sequencer_tb.sv) releases pd in the low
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

The whole-modulator runs simulate the routed netlist. `make netlist` runs the flow into
build/sequencer_flow, and scripts/sequencer_core.py splits 6_final.v into the core and the four
buffers that drive the output ports, writing the core with the port order that the levels above
use. The core runs in Icarus inside the transistor runs, through ngspice's d_cosim behind
adc_bridge and dac_bridge models with the delays and edges of the kit's cells
(spice/sequencer_cosim.spice), and the four output buffers stay on transistors so that every
load of the sequencer sees a real driver. The wake-up command then runs the core alone on
transistors through the same release, adds its mean supply current after valid to the power
figures (sequencer_ua), and stops if valid rises more than a quarter period apart in the two
runs. The power-down bench keeps the whole routed sequencer on transistors
(spice/sequencer_routed.spice).

| Bench | On transistors | As logic in Icarus |
|---|---|---|
| wakeup and typical | every block of the modulator, the sequencer's four output buffers and the bench's load buffers (wakeup also runs the sequencer's core alone) | the routed sequencer's core (57 cells) |
| powerdown | the whole modulator with the routed sequencer, and a second clock path and sequencer on their own supply | nothing |
| every other bench | the blocks it names | nothing |

## Layout

The tap array is drawn by layout/tap_array.tcl, a Magic script that reads the resistor lengths
and segment counts from cells/taps.tcl, and scripts/extblock.py then adds the EXTBlock layer
that Magic leaves out of rppd. It holds Rin and the 16 main taps as 172 rppd columns of 2 um at
a pitch of 3 um, interdigitated in a common-centroid order between two dummy columns at each
end, and the 16 drivers in a row below them between the vss and vref rails. Each Rin is two
parallel strings of two 192.6 um segments in the eight centre columns, four times the area of a
single string, because the mismatch of Rin sets the sum of the tap weights. The routing is drawn
for low resistance: 1 um Metal2 joint rows with two by two via cuts at every joint, tap end and
riser, and 5 um Metal5 virtual-ground rows with the vgp and vgn pins at their centre. vss lines
shield the virtual-ground rows from the tap rows and from each other, and run beside every
virtual-ground stub. The array measures 533.0 x 303.4 um (161,712 um2, from `signoff run
signoff/tap_array.toml` on the extracted layout).

![tap array](doc/tap_array_layout.png)

```
make layout                    # the three GDS in build/layout, own rule script, DRC, LVS, extraction
make figures                   # the pictures in doc/, drawn from the GDS
signoff run signoff/tap_array.toml
signoff run signoff/int_cap.toml
signoff run signoff/ota.toml
make taps-rc                   # the array extracted with wire resistance: weights, coupling
make ota-rc                    # ota_loop at every corner with the array and the OTA so extracted
make wakeup-rc                 # the wake-up run at typical on that extraction
make layout-rc                 # all three, outside CI
```

The integrating capacitors are drawn by layout/int_cap.tcl, which reads the unit and switch
sizes from cells/int_cap.tcl and places each device with the kit's own Magic procedures. The ten
2 pF cap_cmim units of each side (36.45 um square) sit in one 4 x 5 array in a mirrored
checkerboard, so both sides share the array's centre as their centroid, inside a ring of 22
dummy units whose plates are both on vss. The top plates, on the virtual grounds, run on
TopMetal1 in the channels between units, and the bottom plates, on the outputs, on Metal5 and
Metal4. The n side is the p side's drawing turned by 180 degrees, wiring and reset switches
included, so both sides see the same wiring. The cell measures 289.4 x 359.6 um (104,054 um2, from
`signoff run signoff/int_cap.toml` on the extracted layout in the CI run of commit 5ee3ecb).

![int_cap](doc/int_cap_layout.png)

The OTA is drawn by layout/ota.tcl in six rows of its own finger strips, each of one device type
on one bulk net with a tie strip along it, centred on one vertical axis: from the bottom, the
common-mode loads, the bias diodes and the start-up side of the cascode reference, the fixed
first-stage loads, the second stages and cascodes, the PMOS current sources and bias mirrors
(every 8/1 um unit in one row), the input pair and the common-mode pair. The input pair is
interdigitated ABBA four times on one shared tail with dummy fingers at both ends. The p half of
the second stage, cascodes, current sources, Miller capacitors and nulling resistors is the
mirror of the n half about the axis, and the capacitors and the rhigh sense resistors (four
47.5 um segments in series a side) sit above the rows. Each net runs on one vertical Metal3 spine
beside the axis, and a ring of substrate ties on vss surrounds the block. The cell measures
125.8 x 176.8 um (22,260 um2, from `signoff run signoff/ota.toml` on the extracted layout in the
CI run of commit 5ee3ecb).

![ota](doc/ota_layout.png)

signoff checks each drawn block with the kit's DRC deck (antenna and density rules are not run),
netgen LVS, and its own row on the extracted netlist: the tap weights for the array, the
difference of the two sides' integrating capacitance for int_cap (benches/int_cap.sp), and the
phase margin of the OTA closed as the integrator on kit loads alone (benches/ota_alone.sp, with
a 5 uA bias sink, 20 pF cap_cmim feedback, 25 kOhm rppd at each virtual ground and a 20 kOhm
rhigh summing load). The whole-modulator configuration simulates all three from their extracted
netlists. scripts/rules.py measures two rules of the kit
on the same GDS: the largest distance from N+ active outside an n-well to a substrate tie
(LU.b, 20 um) and the space beside wide metal (M1.e, Mn.e, M1.f and Mn.f, TM2.bR). It prints the
worst figure and the violations of each and fails on any violation.

| Figure (extracted array) | Value |
|---|---|
| DRC errors | 0 |
| LVS | unique match |
| worst tap weight error, typical, slow_cold, fast_hot | 0.027%, 0.039%, 0.035% |
| tap weight sum error, typical, slow_cold, fast_hot | 0.020%, 0.041%, 0.038% |
| worst tap weight error of 50 mismatch samples, typical, slow_cold, fast_hot | 0.157%, 0.169%, 0.165% |
| worst tap weight sum error of 50 mismatch samples, typical, slow_cold, fast_hot | 0.117%, 0.137%, 0.134% |
| worst tap weight error with wire resistance, typical, slow_cold, fast_hot | 0.096%, 0.111%, 0.120% |
| worst coupling of a tap to a virtual ground against its mirror tap's, with wire resistance | 0.133 fF |
| largest distance from N+ active to a substrate tie | 11.10 um |
| space beside wide Metal1 | 0.800 um or more |

The first two rows of weights are from `signoff run signoff/tap_array.toml` and the two mismatch
rows from `signoff run signoff/gotfir.toml`, both in the CI run of commit 21cea50. The rows with
wire resistance are from `make layout-rc` on the same drawing (design notes, Tap array with wire
resistance), which extracts the array with parasitics = "rc" and holds every weight to 0.25% and
every mirror coupling to 1 fF. The two rule figures are from scripts/rules.py (`make rules`) on the
array's GDS in the same CI run.

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and does not contain.
`signoff run signoff/gotfir.toml` runs every bench at the corners of the specification and
holds each figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has failed only on items listed in signoff/pending, each with its
reason, and CI prints that list.

The limits are those of the specification, in signoff/gotfir.limits.toml, a copy of the locked
file that is never edited here. The configurations of the drawn blocks alone (tap_array, int_cap,
ota and the tap array with wire resistance) take the same three corners from
signoff/corners/blocks.toml. Benches are plain ngspice decks in benches/, except wakeup,
model, psrr, noise and cm_loop, commands that write their own decks, and the two sequencer benches.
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
| layout/ | the Magic scripts that draw the tap array, int_cap and the OTA |
| scripts/ | the set-up check (need.sh), the tap script, the bench clock writer, the DC estimator, the schematic writer, the netlist comparison of leaf cells, synthesis, the sequencer's flow script, the splitter of the routed sequencer (sequencer_core.py), the SPICE converter of the sequencer, the EXTBlock step, the own rule script, the coupling check of the array with wire resistance, the layout picture, the model runner, the SNDR routine, the vref noise search and the datasheet writer |
| benches/ | ngspice decks, the clock of the whole-modulator decks (clock.sp, generated by scripts/clock.py), the wakeup, model, psrr, noise and cm_loop commands, the block decks of the model, the sequencer bench and the recovery of whole-modulator figures |
| tests/ | unit tests, test inputs in tests/cases, planted faults in tests/faults, the sequencer's testbenches |
| signoff/ | the sign-off configurations, the locked limits, the list of open items, and the crossings and wire-resistance configurations, which CI does not run |
| doc/ | design review, design notes, the datasheet and its plots (made by `make datasheet`), the OTA schematic figure and the pictures of the three layouts (made by `make figures`) |

## CPU time

Measured in the CI run of commit 5ee3ecb (`bash .ci/run` on a fresh clone, 8 cores, `make check`
in 1103 s), as the wall time of each single-threaded run or command from its first file to its
last, which bounds its CPU time. The runs of `signoff run signoff/gotfir.toml` took 106 minutes
in all, before the planted faults.

| Bench | Runs | Minutes in all | Longest run, minutes | Time-out, minutes |
|---|---|---|---|---|
| wakeup | 3 | 39.9 | 13.5 | 50 |
| psrr | 150 | 14.9 | 0.2 | 30 |
| ota_loop | 53 | 14.5 | 0.5 | 30 |
| typical | 1 | 13.0 | 13.0 | 45 |
| powerdown | 3 | 8.3 | 3.0 | 30 |
| model | 3 | 6.2 | 2.2 | 10 |
| bias_start | 3 | 3.9 | 1.4 | 30 |
| quantizer | 3 | 2.2 | 0.8 | 30 |
| tap_weights | 150 | 1.3 | 0.0 | 30 |
| sequencer_flow | 1 | 1.0 | 1.0 | 30 |
| noise | 3 | 0.3 | 0.1 | 30 |
| cm_loop | 3 | 0.3 | 0.1 | 30 |
| sequencer | 1 | 0.0 | 0.0 | 30 |

The wake-up command is the longest at 13.5 minutes at one corner: the whole-modulator run, the
sequencer core's own run, the block decks and the model. Run by itself at typical, beside up to
five other single-threaded runs, it took 10.1 minutes of CPU (commit 5c13dd7, before the OTA's
guard ring, `signoff sim signoff/gotfir.toml wakeup --corner typical`). The times in CI are
longer, because every bench shares the 8 cores. With
the tap array alone drawn, the CI run of commit 21cea50 took 10.5 minutes for the wake-up command
and 898 s for `make check`. Before the sequencer's core ran in Icarus the whole-modulator run
alone took about 21.5 minutes of CPU (design notes, Cost of the whole-modulator runs).
