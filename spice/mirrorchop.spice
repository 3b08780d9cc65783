* =============================================================================
* mirrorchop.spice  top of the chopper instrumentation amplifier macro
* =============================================================================

.include spice/analog.spice
.include spice/sequencer_io.spice

.subckt mirrorchop AVDD DVDD VSS INP INN OUTP OUTN CHOP_CLK PD READY

xsequencer DVDD VSS CHOP_CLK PD bias_en chop_en rst READY sequencer_io
xanalog    AVDD VSS INP INN OUTP OUTN OUTP OUTN CHOP_CLK bias_en chop_en rst
+ analog

* wire loads, estimated
cw_inp     INP      VSS 40f
cw_inn     INN      VSS 40f
cw_outp    OUTP     VSS 60f
cw_outn    OUTN     VSS 60f
cw_clk     CHOP_CLK VSS 40f
cw_pd      PD       VSS 20f
cw_ready   READY    VSS 20f
cw_biasen  bias_en  VSS 30f
cw_chopen  chop_en  VSS 30f
cw_rst     rst      VSS 30f

.ends mirrorchop
