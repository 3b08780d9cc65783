* =============================================================================
* bench.spice  testbench sources shared by the mirrorchop decks
* =============================================================================

* -----------------------------------------------------------------------------
* Bridge
* -----------------------------------------------------------------------------
* Thevenin model of a full bridge excited from AVDD: each output is AVDD/2 plus
* or minus half the imbalance vd, behind the parallel arm resistance (2.5 kOhm
* for the 5 kOhm bridge). vd is a node driven by the deck.

.subckt bridge AVDD VSS INP INN vd rarm=2.5k
bplus  open_p VSS v = v(AVDD,VSS)/2 + v(vd,VSS)/2
bminus open_n VSS v = v(AVDD,VSS)/2 - v(vd,VSS)/2
rplus  open_p INP {rarm}
rminus open_n INN {rarm}
.ends bridge

* -----------------------------------------------------------------------------
* Bench-driven wake-up
* -----------------------------------------------------------------------------
* Stands in for the sequencer where a deck starts from a reset release rather
* than from power-down. Edges follow the sequencer's: bias_en first, chop_en
* on the 10 us clock edge, rst released on the 70 us edge after three periods
* of chopping with the virtual grounds forced. high is the clock's high time
* at half swing, so a duty error can be set.

.subckt wakeup CHOP_CLK bias_en chop_en rst VSS high=10u
vclock clock_source VSS pulse(0 {dvdd} 10u 5n 5n {high - 5n} 20u)
rclock clock_source CHOP_CLK 1k
vbias  bias_source  VSS pwl(0 0 0.5u 0 0.501u {dvdd})
rbias  bias_source  bias_en 1k
vchop  chop_source  VSS pwl(0 0 10.001u 0 10.002u {dvdd})
rchop  chop_source  chop_en 1k
vrst   rst_source   VSS pwl(0 {dvdd} 70.001u {dvdd} 70.002u 0)
rrst   rst_source   rst 1k
.ends wakeup

* -----------------------------------------------------------------------------
* Held choppers
* -----------------------------------------------------------------------------
* Static controls for the small-signal decks: bias on, chopping enabled, reset
* released, and the clock held high, which holds every chopper in phase 1.
* A deck reaches phase 2 with `alter v.xheld.vclock dc = 0`.

.subckt held CHOP_CLK bias_en chop_en rst VSS
vclock clock_level VSS {dvdd}
rclock clock_level CHOP_CLK 1k
vbias  bias_level  VSS {dvdd}
rbias  bias_level  bias_en 1k
vchop  chop_level  VSS {dvdd}
rchop  chop_level  chop_en 1k
rrst   rst VSS 1k
.ends held
