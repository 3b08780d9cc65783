* =============================================================================
* held_boost.spice  charged bootstrap gates of the held choppers
* =============================================================================
* Included at the top level of a small-signal deck that places the core as
* xcore, held by xheld. signoff renames the core's inner nets to those of its
* extracted netlist only where the core is placed at the deck's top level, so
* the decks never reach it through another subcircuit. An operating point
* cannot charge the boost capacitors of chopper_tg, so without these sources a
* held switch would sit at a plain gate drive, in its dead band at ss_cold. Each conducting NMOS gate is held
* where a freshly charged boost capacitor puts it, at its input plus 0.93
* AVDD (chopper_tg document, section 1), and each off gate at VSS, where its
* discharge path holds it.

.param boost = 0.93

bboost_in1 xcore.xchopin.gate1 0 v = v(xheld.select) * (v(INP) + boost * v(AVDD))
bboost_in2 xcore.xchopin.gate2 0 v = v(xheld.select) * (v(INN) + boost * v(AVDD))
bboost_in3 xcore.xchopin.gate3 0 v = (1 - v(xheld.select)) * (v(INP) + boost * v(AVDD))
bboost_in4 xcore.xchopin.gate4 0 v = (1 - v(xheld.select)) * (v(INN) + boost * v(AVDD))

bboost_fb1 xcore.xchopfb.gate1 0 v = v(xheld.select) * (v(FBN) + boost * v(AVDD))
bboost_fb2 xcore.xchopfb.gate2 0 v = v(xheld.select) * (v(FBP) + boost * v(AVDD))
bboost_fb3 xcore.xchopfb.gate3 0 v = (1 - v(xheld.select)) * (v(FBN) + boost * v(AVDD))
bboost_fb4 xcore.xchopfb.gate4 0 v = (1 - v(xheld.select)) * (v(FBP) + boost * v(AVDD))
