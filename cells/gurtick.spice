* ----------------------------------------------------------------------------------------------
* gurtick.spice: the Gurtick macro, analog blocks and logic
* ----------------------------------------------------------------------------------------------
* A deck includes this file, build/logic/gurtick_count_front.spice (bit 0 and PASSED on kit-cell
* transistors) and one view of the ctrl: build/logic/gurtick_ctrl.spice on kit cells, or
* build/logic/gurtick_ctrl_cosim.spice, its gate-level netlist co-simulated in Icarus. Bits 1 to 9
* of the count live in the ctrl and reach the pins through the register loaded at DONE.
* Wire loads are the kit's cparasitic, estimated from the planned floorplan (about 0.1 fF/um).
.subckt gurtick VDDA VDDD VSS IREF EN HIT CLK START DONE COUNT0 COUNT1 COUNT2 COUNT3 COUNT4
+ COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 OVF ERR TRIM CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4
+ CODE_WR CODE0 CODE1 CODE2 CODE3 CODE4 TRIM_OK TRIM_ERR EDGE

* ---- analog ----------------------------------------------------------------------------------
XPD    EN VDDA VDDD vdda_sw vddd_sw pd rst_n VSS pdsw
XDAC   IREF pd clr tsel CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 trial0 trial1 trial2 trial3 trial4
+      load CODE0 CODE1 CODE2 CODE3 CODE4 vbn vbn vbp vbp vbsn vbsp VDDA vdda_sw VSS dac
XFM    HIT CLK rst inj fired EDGE vdda_sw VSS former
XRG    inj fb out clr vbn vbp vdda_sw VSS ring
XSH    out fb vbsn vbsp vdda_sw VSS shrink
XPB    out pass fired clr pd vbn vdda_sw VSS done_raw passbuf

* ---- logic ------------------------------------------------------------------------------------
XCNT   pass clr bit0 passed vddd_sw VSS gurtick_count_front
XCTL   CLK rst_n START fired pass done_raw bit0 passed TRIM CODE_WR rst clr DONE OVF ERR load
+      TRIM_OK TRIM_ERR tsel COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9
+      trial0 trial1 trial2 trial3 trial4 vddd_sw VSS gurtick_ctrl

* ---- wire loads between blocks ----------------------------------------------------------------
XW1    inj      VSS cparasitic c=2f    $ former to merge, about 20 um
XW2    out      VSS cparasitic c=3f    $ ring tap to shrink and pass buffer, about 30 um
XW3    pass     VSS cparasitic c=5f    $ pass buffer to counter across the analog-logic edge
XW4    rst      VSS cparasitic c=5f    $ ctrl to former
XW5    clr      VSS cparasitic c=10f   $ ctrl to ring clamps, pass buffer and counter, about 100 um
XW6    fired    VSS cparasitic c=5f    $ former to ctrl and pass buffer
XW7    pd       VSS cparasitic c=10f   $ pdsw to dac and pass buffer
XW8    vbsn     VSS cparasitic c=3f    $ dac to shrink, leading-edge line
XW10   vbsp     VSS cparasitic c=3f    $ dac to shrink, trailing-edge line
XW9    done_raw VSS cparasitic c=5f    $ pass buffer to ctrl
.ends gurtick
