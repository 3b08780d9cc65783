* mirrorchop OTA open-loop response, input capacitance and chopper on-resistance
* =============================================================================
* ota_ac.sp  model block run with the choppers held in phase 1
* =============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include spice/mloop.spice
.include benches/lib/bench.spice
.include held_boost.spice
.include benches/lib/held_vg.spice
.param step_n = 0
.param step_p = 0
.param step_mbd = 0
.param step_mgd = 0
.param step_mpu = 0
.param step_pair = 0

* supplies, and a bridge whose excitation carries the common-mode test signal
vavdd AVDD 0 {vdd}
vexcite excite 0 dc {vdd} ac 0
vimbalance vd 0 0
xbridge excite 0 bridge_p bridge_n vd bridge
vsensep bridge_p INP 0
vsensen bridge_n INN 0

* bias on, reset released, choppers held in phase 1
vbiasen bias_level 0 {dvdd}
rbiasen bias_level bias_en 1k
xbias AVDD 0 bias_en vbp vbn vbpc vbnc vcmo pda pdab bias
xheld AVDD 0 ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b rstv rstvb rstf rstfb
+ held

* loop broken between the outputs and the feedback chopper, as in the stability bench
xcore AVDD 0 INP INN cip cin FBP FBN cfp cfn vgp vgn o1p o1n vbp vbpc vbn vbnc vcmfb ip1 ip1b ip2 ip2b fp1 fp1b fp2 fp2b c1 c1b c2 c2b rstf pda core
xdut AVDD 0 OUTP OUTN FBP FBN cip cin cfp cfn vgp vgn o1p o1n vcmfb vcmi vbp vbn
+ vcmo pda pdab rstv rstvb rstf rstfb mloop
cloadp OUTP 0 5p
cloadn OUTN 0 5p
vinjp FBP OUTP dc 0 ac 0.5
vinjn FBN OUTN dc 0 ac -0.5

* DC test current out of each input-capacitor plate, for the switch resistance
iplatep cip 0 dc 0
iplaten cin 0 dc 0

.control
set wr_singlescale
set wr_vecnames

* differential response
op
ac dec 20 1 100meg
let vout = v(OUTP) - v(OUTN)
let vfb = v(FBP) - v(FBN)
let vg = v(vgp) - v(vgn)
let vo1 = v(o1p) - v(o1n)
wrdata ota_dm.txt vout vfb vg vo1

* common mode at the bridge, 1 V
alter vinjp ac = 0
alter vinjn ac = 0
alter vexcite ac = 2
ac lin 1 50 50
let icm = (i(vsensep) + i(vsensen)) / 2
let vgcm = (v(vgp) + v(vgn)) / 2
let vo1cm = (v(o1p) + v(o1n)) / 2
let vout = v(OUTP) - v(OUTN)
wrdata ota_cm.txt icm vgcm vo1cm vout

* the same in phase 2
alter v.xheld.vselect dc = 0
ac lin 1 50 50
let icm = (i(vsensep) + i(vsensen)) / 2
let vgcm = (v(vgp) + v(vgn)) / 2
let vo1cm = (v(o1p) + v(o1n)) / 2
let vout = v(OUTP) - v(OUTN)
wrdata ota_cm2.txt icm vgcm vo1cm vout
alter v.xheld.vselect dc = 1

* switch resistance from a 1 uA step out of each plate
op
let base_p = v(INP) - v(cip)
let base_n = v(INN) - v(cin)
set base_p = "$&base_p"
set base_n = "$&base_n"
alter iplatep dc = 1u
alter iplaten dc = 1u
op
let ron_p = (v(INP) - v(cip) - $base_p) / 1u
let ron_n = (v(INN) - v(cin) - $base_n) / 1u
echo "ron_p_ohm $&ron_p"
echo "ron_n_ohm $&ron_n"
.endc
.end
