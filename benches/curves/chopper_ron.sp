chopper_ron: on-resistance of chopper_tg over the common-mode range
* =============================================================================
* chopper_ron.sp  chopper switch on-resistance against common mode
* =============================================================================

.param tramp  = 100u
.param tstart = 4u

* -----------------------------------------------------------------------------
* Reference gates
* -----------------------------------------------------------------------------
* Plain transmission gates of the same size as MN1 and MP1, gates static.

.subckt tg_rails AVDD VSS a y
xn y AVDD a VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xp y VSS a AVDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends

.subckt tg_tied AVDD VSS a y
xn y AVDD a a sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xp y VSS a a sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends

* -----------------------------------------------------------------------------
* Supply and phases
* -----------------------------------------------------------------------------
* Phase 1 rises at 2 us, after the boost capacitors have charged in the
* off phase, and stays high through the 100 us ramp, which is also the hold.

vavdd AVDD 0 {vdd}
vvss  VSS  0 0

vp1  p1s  0 pwl(0 0 2u 0 2.002u {vdd})
vp1b p1bs 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rp1  p1s  p1  100
rp1b p1bs p1b 100
vp2  p2  0 0
vp2b p2b 0 {vdd}

* -----------------------------------------------------------------------------
* Common-mode ramp
* -----------------------------------------------------------------------------
* Every switch sees 1 mV across it, so Ron = 1 mV / I.

vin  a   0 pwl(0 0 {tstart} 0 {tstart + tramp} {vdd})
vinb b   0 pwl(0 0 {tstart} 0 {tstart + tramp} {vdd})
vya  ya  0 pwl(0 -1m {tstart} -1m {tstart + tramp} {vdd - 1m})
vyb  yb  0 pwl(0 -1m {tstart} -1m {tstart + tramp} {vdd - 1m})
vyr  yr  0 pwl(0 -1m {tstart} -1m {tstart + tramp} {vdd - 1m})
vyt  yt  0 pwl(0 -1m {tstart} -1m {tstart + tramp} {vdd - 1m})

xdut   AVDD VSS a b ya yb p1 p1b p2 p2b chopper_tg
xrails AVDD VSS a yr tg_rails
xtied  AVDD VSS a yt tg_tied

.options method=gear
.tran 0.5u {tstart + tramp + 1u}
.save v(AVDD) v(a) i(vya) i(vyb) i(vyr) i(vyt) v(xdut.gate1)

.control
set wr_singlescale
set wr_vecnames
run

* time at which the ramp crosses a common-mode voltage
let vdd     = v(AVDD)[0]
let tstart  = 4e-6
let tramp   = 100e-6
let t_in_lo = tstart + tramp * (vdd / 2 - 0.1) / vdd
let t_in_hi = tstart + tramp * (vdd / 2 + 0.1) / vdd
let t_mid   = tstart + tramp * 0.5
let t_fb_lo = tstart + tramp * (0.64 * vdd - 0.25) / vdd
let t_fb_hi = tstart + tramp * (0.64 * vdd + 0.25) / vdd
let t_end   = tstart + tramp

* bootstrapped switches
meas tran ia_mid    find i(vya) at=$&t_mid
meas tran ia_in_min min  i(vya) from=$&t_in_lo to=$&t_in_hi
meas tran ib_in_min min  i(vyb) from=$&t_in_lo to=$&t_in_hi
meas tran ia_fb_min min  i(vya) from=$&t_fb_lo to=$&t_fb_hi
meas tran ia_all_min min i(vya) from=$&tstart to=$&t_end
meas tran ia_all_max max i(vya) from=$&tstart to=$&t_end

* plain gates
meas tran ir_in_min min  i(vyr) from=$&t_in_lo to=$&t_in_hi
meas tran ir_fb_min min  i(vyr) from=$&t_fb_lo to=$&t_fb_hi
meas tran ir_all_min min i(vyr) from=$&tstart to=$&t_end
meas tran it_in_min min  i(vyt) from=$&t_in_lo to=$&t_in_hi
meas tran it_fb_min min  i(vyt) from=$&t_fb_lo to=$&t_fb_hi
meas tran it_all_min min i(vyt) from=$&tstart to=$&t_end

* boosted gate drive at the start and the end of the hold
meas tran vg_start find v(xdut.gate1) at=$&tstart
meas tran vg_end   find v(xdut.gate1) at=$&t_end

* figures
let ron_mid        = 1m / ia_mid
let ron_in_max     = 1m / ia_in_min
let ron_in_b_max   = 1m / ib_in_min
let ron_fb_max     = 1m / ia_fb_min
let ron_max        = 1m / ia_all_min
let ron_min        = 1m / ia_all_max
let ron_rails_in   = 1m / ir_in_min
let ron_rails_fb   = 1m / ir_fb_min
let ron_rails_max  = 1m / ir_all_min
let ron_tied_in    = 1m / it_in_min
let ron_tied_fb    = 1m / it_fb_min
let ron_tied_max   = 1m / it_all_min
let vgs_boost_start = vg_start
let vgs_boost_end   = vg_end - vdd
let hold_droop      = vgs_boost_start - vgs_boost_end
print ron_mid ron_in_max ron_in_b_max ron_fb_max ron_max ron_min
print ron_rails_in ron_rails_fb ron_rails_max ron_tied_in ron_tied_fb ron_tied_max
print vgs_boost_start vgs_boost_end hold_droop

* whole curve, for the datasheet plot
let ron_boot  = 1m / i(vya)
let ron_rails = 1m / i(vyr)
let ron_tied  = 1m / i(vyt)
linearize
wrdata chopper_ron.csv v(a) ron_boot ron_rails ron_tied
.endc
.end
