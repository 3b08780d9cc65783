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
* at half swing, so a duty error can be set. A slower clock (period) moves
* the release to a later rising edge (release).

.subckt wakeup CHOP_CLK bias_en chop_en rst VSS high=10u period=20u release=70.001u
vclock clock_source VSS pulse(0 {dvdd} 10u 5n 5n {high - 5n} {period})
rclock clock_source CHOP_CLK 1k
vbias  bias_source  VSS pwl(0 0 0.5u 0 0.501u {dvdd})
rbias  bias_source  bias_en 1k
vchop  chop_source  VSS pwl(0 0 10.001u 0 10.002u {dvdd})
rchop  chop_source  chop_en 1k
vrst   rst_source   VSS pwl(0 {dvdd} {release} {dvdd} {release + 1n} 0)
rrst   rst_source   rst 1k
.ends wakeup

* -----------------------------------------------------------------------------
* Held choppers
* -----------------------------------------------------------------------------
* Static clock phases for the small-signal decks, which drive the signal path
* directly because an operating point cannot settle clkgen's reset latch or
* the bootstrap capacitors. Reset is released and every chopper is held in
* phase 1; a deck reaches phase 2 with `alter v.xheld.vselect dc = 0`. Each
* phase reaches its gates through 100 Ohm, like a clkgen driver.

.subckt held AVDD VSS ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b
+ rstv rstvb rstf rstfb
vselect select VSS 1
bone     one     VSS v = v(AVDD,VSS) * v(select,VSS)
bonebar  onebar  VSS v = v(AVDD,VSS) * (1 - v(select,VSS))
rip1  one    ip1  100
rip1b onebar ip1b 100
rip2  onebar ip2  100
rip2b one    ip2b 100
rfp1  one    fp1  100
rfp1b onebar fp1b 100
rfp2  onebar fp2  100
rfp2b one    fp2b 100
rc1   one    c1   100
rc1b  onebar c1b  100
rc2   onebar c2   100
rc2b  one    c2b  100
rrstv  rstv  VSS  100
rrstvb rstvb AVDD 100
rrstf  rstf  VSS  100
rrstfb rstfb AVDD 100
.ends held
