# Sequencer

## 1. Design

The sequencer wakes mirrorchop from power-down. It is synthesisable
SystemVerilog (module `sequencer`) on sky130_fd_sc_hd, clocked on the rising
edge of CHOP_CLK (50 kHz). PD resets it asynchronously and is released
through a two-flop synchroniser. A three-bit step counter then times the
release of bias, chopping, reset and READY. The outputs chop_en, rst and
READY are registered from the next step value, and each output port is a
monotone gate of flop outputs, so that no output can glitch in normal
operation or as PD is asserted. READY is gated by chop_en and by the rst
flop, so it can never be high while chop_en is low or rst is high.

In the whole circuit the logic runs inside ngspice through the XSPICE d_cosim
model with Verilator. The subcircuit `sequencer_io` places it between kit
standard cells at transistor level on DVDD.

## 2. Ports

The module has the following ports. The subcircuit `sequencer_io` adds DVDD
and VSS and names the ready output READY.

| Port    | Direction | Description                                          |
|---------|-----------|------------------------------------------------------|
| clk     | input     | CHOP_CLK, rising edge                                 |
| pd      | input     | power-down, high is off, asynchronous                 |
| bias_en | output    | enables the bias cell                                 |
| chop_en | output    | enables the clock phases in clkgen                    |
| rst     | output    | holds the virtual grounds and the Cf plates in reset  |
| ready   | output    | the chop-period-averaged output is valid              |

## 3. Wake-up sequence

The outputs follow the rising clock edges counted after PD falls, as given in
the following table. While PD is high the outputs are bias_en = 0,
chop_en = 0, rst = 1 and ready = 0.

| Edge | Output change   | Purpose                                          |
|------|-----------------|--------------------------------------------------|
| 2    | bias_en high    | synchroniser released                            |
| 3    | chop_en high    | bias settled for one cycle, rst still high       |
| 6    | rst low         | three cycles of chopping with the grounds forced |
| 8    | ready high      | two whole cycles after rst falls                 |

READY is therefore high between 140 us and 160 us after PD falls, and must
never be later than 180 us.

## 4. Registers

The design holds eight flops, listed in the following table. All are cleared
or set asynchronously by PD.

| Register  | Bits | Value in power-down | Function                          |
|-----------|------|---------------------|-----------------------------------|
| sync      | 2    | 00                  | PD synchroniser, bias_en = sync[1] & sync[0] |
| step      | 3    | 0                   | cycles since bias_en, held at 6   |
| chop_q    | 1    | 0                   | chop_en from step 1               |
| rst_q     | 1    | 1                   | rst until step 4                  |
| ready_q   | 1    | 0                   | ready at step 6                   |

## 5. Power-down and unused states

PD clears every register at once, without a clock edge. The outputs then
reach power-down through the kit cells within a few nanoseconds (section 10.1).
Every unused state decodes to power-down: step 7 gives power-down outputs and
restarts the count at 0, and a synchroniser state of 10 holds bias_en low. A
runt PD pulse that resets only some flops therefore restarts the sequence,
and the output gates keep READY low unless chop_en is high and the rst flop
is clear. PD must be high during supply ramps, because nothing else resets
the registers.

## 6. Simulation with d_cosim

Verilator's vlnggen reorders scalar ports, so the wrapper `sequencer_cosim`
passes the pins through one input and one output vector. In the d_cosim
instance a vector is listed from its left bit to its right bit. The vector
order is given in the following table.

| Vector        | Declared | Instance order                     |
|---------------|----------|------------------------------------|
| inputs        | [1:0]    | [pd clk]                           |
| outputs       | [3:0]    | [ready rst_n chop_en bias_en]      |

d_cosim starts every output at zero, so rst leaves the wrapper inverted
(rst_n) and is restored by a kit inverter. The operating point then sees the
power-down state on all four outputs.

`make sequencer` (part of `make all`) builds the library
build/sequencer/sequencer.so from the RTL with `ngspice vlnggen`, with the
wrapper given first so that the library takes its name. The model line names
the library as `$ROOT/build/sequencer/sequencer.so`. signoff replaces $ROOT
with the project root when it reads a deck and every file that it includes,
so the absolute path holds in each run folder. A plain ngspice run must
substitute $ROOT first, since ngspice does not expand it.

The bridges and kit cells of `sequencer_io` are set as given in the
following table.

| Element          | Setting                                                     |
|------------------|-------------------------------------------------------------|
| input cells      | sky130_fd_sc_hd__buf_1 on CHOP_CLK and PD                    |
| adc_bridge       | threshold 0.8 V (in_low = in_high), delays 50 ps              |
| d_cosim          | output delay 500 ps, for the clock-to-output time of the flops |
| dac_bridge       | 0 V to dvdd, edges 200 ps                                     |
| output cells     | buf_2 on bias_en and chop_en, inv_2 on rst, buf_4 on READY    |

The dac_bridge high level is the deck's parameter dvdd, so every deck that
includes the subcircuit must define it, and the level does not follow DVDD
during a supply ramp. The Verilator shim keeps its last outputs in static
storage, so one library serves one instance in one ngspice run.

## 7. Synthesis

The RTL was read with read_slang and mapped with Yosys onto the hd typical
Liberty (tt, 25 C, 1.80 V) by `make sequencer_synth`, giving the cells in the
following table.

| Cells                         | Count |
|-------------------------------|-------|
| dfrtp_1                       | 7     |
| dfstp_1                       | 1     |
| combinational                 | 23    |
| total (317.8 um2)             | 31    |

Ten of the combinational cells are clkinv_1 on the reset pins, and ABC picks
one lpflow_isobufsrc_1, which the layout flow must mark as not to be used.

## 8. Layout flow

The sequencer is placed and routed by the stock OpenROAD flow (ORFS) for
platform sky130hd, from the RTL to the final GDS, by `flow/run.sh`. The
configuration and SDC are in flow/. The flow writes only to its work folder,
$SIGNOFF_DIR/flow under signoff and build/flow otherwise, and needs no HOME.
The flow's own LVS target is not used.

The flow is set up as given in the following table.

| Setting           | Value                                                          |
|-------------------|----------------------------------------------------------------|
| front end         | read_slang (SYNTH_HDL_FRONTEND = slang)                        |
| slow corner       | ss, 1.60 V, 100 C                                              |
| fast corner       | ff, 1.95 V, -40 C, the highest supply that hd characterises    |
| die               | 40 um x 40 um                                                  |
| core              | 30.82 um x 29.92 um, 11 rows, one stripe pair on met4 and met5 |
| placement density | 0.60                                                           |
| timing repair     | after the clock tree, setup and hold margins 0.1 ns            |
| cells not used    | lpflow_isobufsrc_1, with the platform's own list               |
| conb_1            | padded by one site on each side before every legalisation      |

The port delays count from the mean clock arrival at the registers, so the
SDC is read again once the tree is built, and timing is repaired only then.
PD is timed as an asynchronous reset. Its release is checked by recovery and
removal at every flop within the input-delay window. The constraints are
given in the following table.

| Constraint      | Value                                              |
|-----------------|----------------------------------------------------|
| CHOP_CLK on clk | 20000 ns (50 kHz)                                  |
| pd input delay  | 0 ns to 2000 ns against CHOP_CLK                   |
| output delay    | 0 ns to 2000 ns against CHOP_CLK, all four outputs |
| output load     | 10 fF                                              |
| input driver    | buf_1, on clk and pd                               |
| derate          | 0.95 early, 1.05 late                              |

The stock reports give only the worst slack over both corners. After its
final report, on the OpenRCX parasitics, the flow therefore writes the worst
slack of each path group at each corner to 6_corner_slack.rpt. The slacks are
given in the following table, in ns. The asynchronous group holds the
recovery and removal checks on PD.

| Check           | slow     | fast     |
|-----------------|----------|----------|
| setup, CHOP_CLK | 17998.00 | 17999.35 |
| recovery, PD    | 17998.27 | 17999.39 |
| hold, CHOP_CLK  | 0.814    | 0.257    |
| removal, PD     | 0.894    | 0.346    |

The bench `flow` runs the script and then `tools/flow_report.py` on the work
folder, which prints the figures in the following table. A missing report,
a missing corner or check, or a line that it cannot read stops it with exit
status 1.

| Figure           | Value  | Source                                                                                     |
|------------------|--------|--------------------------------------------------------------------------------------------|
| setup_slack_ns   | 17998  | 6_corner_slack.rpt, worst setup or recovery of slow and fast                               |
| hold_slack_ns    | 0.2568 | 6_corner_slack.rpt, worst hold or removal of slow and fast                                 |
| route_violations | 0      | 5_route_drc.rpt, whose count must equal detailedroute__route__drc_errors in 5_2_route.json |

The routed block holds the cells in the following table, read from the final
metrics (6_report.json) by `python3 tools/flow_report.py build/flow --layout`.
The 86 fill cells are not counted.

| Class                     | Count | Area (um2) |
|---------------------------|-------|------------|
| flops                     | 8     | 201.4      |
| multi-input combinational | 13    | 97.6       |
| inverters                 | 2     | 10.0       |
| clock tree                | 4     | 26.3       |
| port and hold buffers     | 6     | 60.1       |
| tap cells                 | 13    | 16.3       |
| total, 45% of the core    | 46    | 411.6      |

The port buffers are clkdlybuf4s15_1 on pd and on each output. The one hold
buffer (dlygate4sd3_1) delays pd ahead of its port buffer, for the removal
checks at the fast corner. The clock tree is two levels of clkbuf_4 and a clkbuf_1 as a
balancing load. The die area is 1600 um2 and the core area 922.1 um2.

The figures above come from one run of `taskset -c 1,2 flow/run.sh` (52 s on
two cores) followed by `python3 tools/flow_report.py build/flow`, and the
same figures were printed by `signoff sim` of the bench at corner tt (60 s).
The routed layout, rendered by `$PYTHON_EXE tools/render_layout.py
build/flow/results/sky130hd/sequencer/base/6_final.gds
doc/img/sequencer_routed.png --width 400`, is shown below.

![Routed sequencer](img/sequencer_routed.png)

## 9. Benches

### 9.1 Interface bench

The bench sequencer_io (configuration benches/curves/sequencer.toml) drives
CHOP_CLK at 50 kHz and 50% duty through 1 kOhm with 5 ns edges, and PD through
1 kOhm. PD falls mid-period, rises mid-period, falls 100 ns after a clock edge,
and finally gives a 50 ns pulse while READY is high. bias_en, chop_en and rst
are loaded with 50 fF and READY with 1 pF. Times are taken at half of dvdd
from the PD pin. A measure that finds no event stops the run with exit
status 1.

### 9.2 Self-checking bench

The testbench sequencer_tb (benches/sequencer) runs the RTL under Verilator 5
(`verilator --binary --timing`, -Os, one build job). The clock runs at 50 kHz
with rising edges at 10 us + k x 20 us. The PD stimulus is drawn from a
xorshift32 generator with a fixed seed and is given in the following table.
Each PD edge falls at a random phase of the period unless the table places
it near an edge, which means 0.1 ns to 5 ns before or after a rising edge.

| Part                 | PD stimulus                                                          | Repeats |
|----------------------|----------------------------------------------------------------------|---------|
| held high            | high from time 0 through 13 rising edges                              | 1       |
| whole wakes          | low for 12 to 15 cycles, then high for 1 to 3 cycles                  | 20      |
| pulses               | low for 1 to 11 cycles, then high for 1 to 5 cycles                   | 150     |
| runts                | low for 3 to 14 cycles, then a pulse shorter than a cycle that starts near an edge, ends near an edge, or does both within 10 ns | 150 |
| release near an edge | low for 12 cycles, then high for 1 to 5 cycles, falling near an edge  | 40      |
| held high and low    | high for 20 cycles, then low for 40 cycles                            | 1       |

The run covers 3580 cycles (72 ms) and checks 11465 samples. The reference
model in the testbench follows sections 3 and 5 and not the RTL. It counts
the rising edges seen with PD low since PD last fell (n), and expects
bias_en = (n >= 2), chop_en = (n >= 3), rst = (n < 6) and ready = (n >= 8).
While PD is high it expects the power-down outputs. All four outputs are
compared with the model 50 ps before and 50 ps after every rising edge,
50 ps after every falling edge and 50 ps after every PD edge. Every PD edge
lies on a 100 ps grid and never on a clock edge, while every sample lies
between grid points, so no stimulus event and no sample share a time step.

When PD falls within 1 ns of a rising edge, the recovery and removal times
of the reset flops decide in silicon whether that edge is counted. The model
then also accepts the count with that edge left out (PD falling just before
the edge) or added (PD falling just after it). All four outputs must follow
one of the two counts at each sample, and a count that the outputs leave is
dropped for the rest of that wake. Every other sample must match exactly.
The zero-delay RTL follows the nominal count at every one of the 158
ambiguous samples.

Each output that differs from the model at a sample adds one to the figure
sequencer.failures. The planted fault that sets READY_STEP to 5, so that READY
rises on edge 7, gives 630 failures.

### 9.3 Reset test

The reset test sequencer_reset_tb (benches/sequencer) runs the RTL in
Icarus Verilog 13 (`iverilog -g2012`, vvp), in which every register starts
unknown. No register is initialised. PD and CHOP_CLK are assigned at time 0
from the unknown state, with PD high, as section 5 requires during a
supply ramp. Note that PD must be assigned by a statement and not by a
declaration initialiser, because the RTL's asynchronous reset acts on the
rising edge of PD, and an initialiser gives no edge.

PD stays high until 114.3 us, stays low through a whole wake of 12 cycles,
goes high for 3 cycles, stays low for another 12 cycles, gives a 50 ns pulse,
and stays low for 12 more cycles. From 1 ns on, the outputs are sampled
every 1 us, 50 ps after each clock edge and 50 ps after each PD edge, 989
samples in all. Each output that is X or Z at a sample adds one to the
figure sequencer.unknown_outputs.

A second instance covers a supply ramp with PD low, which section 5 forbids.
PD is held low, and each of the 256 values of the eight flops is loaded in
turn through hierarchical references at a falling clock edge. The outputs
are then followed for 10 rising edges. The figure
sequencer.powerup_ready_early counts the starting states in which READY is
high before edge 8, the edge on which a wake from power-down raises it.

## 10. Results

### 10.1 Interface timing

The bench of section 9.1 was run once at each corner with `signoff sim`,
giving the figures in the following table (wake-up in us after PD falls,
power-down in ns after PD rises).

| Figure                              | tt     | ss_cold | ff_hot |
|-------------------------------------|--------|---------|--------|
| bias_en high, PD mid-period         | 35.00  | 35.00   | 35.00  |
| chop_en high, PD mid-period         | 55.00  | 55.00   | 55.00  |
| rst low, PD mid-period              | 115.00 | 115.00  | 115.00 |
| READY high, PD mid-period           | 155.00 | 155.01  | 155.00 |
| bias_en high, PD after an edge      | 39.90  | 39.90   | 39.90  |
| chop_en high, PD after an edge      | 59.90  | 59.90   | 59.90  |
| rst low, PD after an edge           | 119.90 | 119.90  | 119.90 |
| READY high, PD after an edge        | 159.90 | 159.91  | 159.90 |
| bias_en low after PD rises          | 1.2    | 2.2     | 1.5    |
| chop_en low after PD rises          | 1.2    | 2.2     | 1.5    |
| rst high after PD rises             | 1.3    | 2.3     | 1.5    |
| READY low after PD rises            | 2.0    | 3.1     | 2.1    |
| READY low after a 50 ns PD pulse    | 2.0    | 3.1     | 2.1    |
| READY high again after that pulse   | 144.95 | 144.95  | 144.95 |

The 50 ns pulse clears bias_en, chop_en and rst within the same times as a
long PD. The power-down times carry the 0.1 ns resolution of the transient.

### 10.2 Logic benches

Both logic benches are built and run by `python3 tools/sequencer_bench.py`
(also `make sequencer_bench`), the command of the signoff bench sequencer,
which gave the figures in the following table. The command takes about 9 s
on one core, nearly all of it in the Verilator build.

| Figure                         | Value | Limit     |
|--------------------------------|-------|-----------|
| sequencer.failures             | 0     | at most 0 |
| sequencer.unknown_outputs      | 0     | at most 0 |
| sequencer.powerup_ready_early  | 128   | none      |

With PD low at power-up, READY first rises on the edges given in the
following table, counted from the moment the state is loaded.

| READY first high | States | Starting state                                  |
|------------------|--------|-------------------------------------------------|
| at once          | 8      | sync 11, chop_q 1, rst_q 0, ready_q 1            |
| edge 1           | 14     | sync 11, step 5 or 6                             |
| edges 2 to 6     | 35     | sync 11, step 4 to 0 (7 states each)             |
| edge 7           | 71     | sync 01, or sync 11 with step 7                  |
| edge 8           | 128    | sync 00 or 10                                    |

Every state reaches the woken state by edge 8, and no output is unknown.
Of the 128 early states, 71 are early by one edge, which the synchroniser
uncertainty of section 9.2 allows, and 57 are early by more. In 8 states
READY is high at once, with chop_en high and rst low, before the bias or the
loop have settled, and in 6 of them it falls again on the first edge. This
is the hazard that the rule of section 5 removes, since PD high from time 0
leaves every output known and at its power-down level.

## 11. Limitations

Neither the d_cosim model nor the logic benches have gate delays, so a runt
PD pulse resets every flop at once in simulation. The protection against
runt pulses that reset only some flops (section 5) is therefore shown by
construction and not by simulation. The one-cycle uncertainty of a PD fall
near an edge is accepted by the model and not produced by the RTL.
Verilator is two-state, so unknown values are checked only in the reset
test. With PD low during a supply ramp, READY can rise up to 8 edges early
(section 10.2), and the macro relies on PD being high during ramps.
