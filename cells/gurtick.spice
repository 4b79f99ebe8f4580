* gurtick: the fine interpolator macro. Analog blocks on transistors, the ripple counter on kit
* cells (build/logic/gurtick_counter.spice) and the ctrl (build/logic/gurtick_ctrl.spice on kit
* cells, or build/logic/gurtick_ctrl_cosim.spice, its gate-level netlist co-simulated in Icarus):
* a deck includes this file, the counter and one of the two ctrl files.
* Wire loads are the kit's cparasitic, estimated from the planned floorplan (about 0.1 fF/um).
.subckt gurtick VDDA VDDD VSS IREF EN HIT CLK START DONE COUNT0 COUNT1 COUNT2 COUNT3 COUNT4
+ COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 OVF ERR TRIM CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4
+ CODE_WR CODE0 CODE1 CODE2 CODE3 CODE4 TRIM_OK TRIM_ERR EDGE
XPD EN VDDA VDDD vdda_sw vddd_sw pd rst_n VSS pdsw
XDAC IREF pd tsel CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 trial0 trial1 trial2 trial3 trial4
+ load CODE0 CODE1 CODE2 CODE3 CODE4 vbn vbp vbs VDDA vdda_sw VSS dac
XFM HIT CLK rst inj fired EDGE vdda_sw VSS former
XRG inj fb out clr vbn vbp vdda_sw VSS ring
XSH out fb vbs vdda_sw VSS shrink
XPB out pass pd vdda_sw VSS passbuf
XCNT pass clr COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 passed
+ vddd_sw VSS gurtick_counter
XCTL CLK rst_n START fired pass passed COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7
+ COUNT8 COUNT9 TRIM CODE_WR rst clr DONE OVF ERR load TRIM_OK TRIM_ERR tsel trial0 trial1
+ trial2 trial3 trial4 vddd_sw VSS gurtick_ctrl
* wire loads between blocks
XW1 inj VSS cparasitic c=2f      $ former to merge, about 20 um
XW2 out VSS cparasitic c=3f      $ ring tap to shrink and pass buffer, about 30 um
XW3 pass VSS cparasitic c=5f     $ pass buffer to counter across the analog-logic edge, about 50 um
XW4 rst VSS cparasitic c=5f      $ ctrl to former
XW5 clr VSS cparasitic c=10f     $ ctrl to ring clamps and counter, about 100 um
XW6 fired VSS cparasitic c=5f    $ former to ctrl
XW7 pd VSS cparasitic c=10f      $ pdsw to dac and pass buffer
XW8 vbs VSS cparasitic c=3f      $ dac to shrink
.ends gurtick
