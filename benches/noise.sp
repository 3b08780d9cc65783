* mirrorchop input noise at 50 kHz with the choppers held
* =============================================================================
* noise.sp  .noise estimate from the bridge to the differential output
* =============================================================================
* ngspice has no periodic noise analysis, so the figure is an estimate at one
* held phase. The default solver is kept because KLU breaks .noise.

.include spice/mcore.spice
.include benches/lib/bench.spice

* supplies and the bridge, whose imbalance source is the noise input
vavdd AVDD 0 {vdd}
vimbalance vd 0 dc 0 ac 1
xbridge AVDD 0 INP INN vd bridge

* bias on, reset released, clock held high for phase 1
xheld CHOP_CLK bias_en chop_en rst 0 held

* core and its loads
xdut AVDD 0 INP INN OUTP OUTN OUTP OUTN CHOP_CLK bias_en chop_en rst mcore
cloadp OUTP 0 5p
cloadn OUTN 0 5p

.control
set wr_singlescale
set wr_vecnames
noise v(OUTP,OUTN) vimbalance lin 1 50k 50k 1
setplot noise1
print all > noise_summary.txt
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
