* mirrorchop loop gains with the choppers held in each phase
* =============================================================================
* stability.sp  differential and common-mode loop gain by voltage injection
* =============================================================================

.include spice/mloop.spice
.include benches/lib/bench.spice
.include benches/lib/held_boost.spice
.include benches/lib/held_vg.spice

* supplies and a balanced bridge
vavdd AVDD 0 {vdd}
vimbalance vd 0 0
xbridge AVDD 0 INP INN vd bridge

* bias on, reset released, choppers held in phase 1
vbiasen bias_level 0 {dvdd}
rbiasen bias_level bias_en 1k
xbias AVDD 0 bias_en vbp vbn vbpc vbnc vcmo pda pdab bias
xheld AVDD 0 ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b rstv rstvb rstf rstfb
+ held

* The loop is broken between the outputs, which carry the 5 pF loads, and the
* feedback chopper with the common-mode sense inputs. The feedback side is a
* capacitive high impedance, so a series voltage source measures the loop.
xcore AVDD 0 INP INN cip cin FBP FBN cfp cfn vgp vgn o1p o1n vbp vbpc vbn vbnc vcmfb ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b rstf pda core
xdut AVDD 0 OUTP OUTN FBP FBN cip cin cfp cfn vgp vgn o1p o1n vcmfb vcmi vbp vbn
+ vcmo pda pdab rstv rstvb rstf rstfb mloop
cloadp OUTP 0 5p
cloadn OUTN 0 5p
vinjp FBP OUTP dc 0 ac 0.5
vinjn FBN OUTN dc 0 ac -0.5

.control
set wr_singlescale
set wr_vecnames

* phase 1
op
ac dec 20 10 100meg
let t = -(v(OUTP) - v(OUTN)) / (v(FBP) - v(FBN))
wrdata loop_dm_p1.txt t
alter vinjn ac = 0.5
ac dec 20 10 100meg
let t = -(v(OUTP) + v(OUTN)) / (v(FBP) + v(FBN))
wrdata loop_cm_p1.txt t

* phase 2
alter v.xheld.vselect dc = 0
alter vinjn ac = -0.5
op
ac dec 20 10 100meg
let t = -(v(OUTP) - v(OUTN)) / (v(FBP) - v(FBN))
wrdata loop_dm_p2.txt t
alter vinjn ac = 0.5
ac dec 20 10 100meg
let t = -(v(OUTP) + v(OUTN)) / (v(FBP) + v(FBN))
wrdata loop_cm_p2.txt t
.endc
.end
