* mirrorchop noise of the held signal path, device by device
* =============================================================================
* noise.sp  model block run, .noise from the bridge to the output
* =============================================================================
* The default solver is kept because KLU breaks .noise.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include spice/mloop.spice
.include benches/lib/bench.spice
.include held_boost.spice
.include benches/lib/held_vg.spice

* supplies and the bridge, whose imbalance source is the noise input
vavdd AVDD 0 {vdd}
vimbalance vd 0 dc 0 ac 1
xbridge AVDD 0 INP INN vd bridge

* bias on, reset released, choppers held in phase 1
vbiasen bias_level 0 {dvdd}
rbiasen bias_level bias_en 1k
xbias AVDD 0 bias_en vbp vbn vbpc vbnc vcmo pda pdab bias
xheld AVDD 0 ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b rstv rstvb rstf rstfb
+ held

* core and its loads
xcore AVDD 0 INP INN cip cin FBP FBN cfp cfn vgp vgn o1p o1n vbp vbpc vbn vbnc vcmfb ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b rstf pda core
xdut AVDD 0 OUTP OUTN FBP FBN cip cin cfp cfn vgp vgn o1p o1n vcmfb vcmi vbp vbn
+ vcmo pda pdab rstv rstvb rstf rstfb mloop
vfbp FBP OUTP 0
vfbn FBN OUTN 0
cloadp OUTP 0 5p
cloadn OUTN 0 5p

.control
set wr_singlescale
set wr_vecnames
noise v(OUTP,OUTN) vimbalance dec 10 50 5meg 1
setplot noise1
wrdata noise_devices.txt all
.endc
.end
