* pdsw: power-down switches. EN is a VDDD-level input from the platform's always-on logic.
* Each PMOS header's gate is driven from its own rail by an always-on driver: on VDDD straight
* from EN, on VDDA behind a cross-coupled level shifter, so either rail may be 0.24 V above the
* other and a header's gate still sits at its own rail when off.
* PD (VDDA level, high in power-down) goes to the analog blocks; RST_N (on VDDD_SW) holds the
* logic in reset until VDDD_SW is up, through a slow long-channel chain.
.subckt pdsw EN VDDA VDDD VDDA_SW VDDD_SW PD RST_N VSS
* EN inverted on VDDD (EN's own rail): the complement for the level shifter, and the VDDD header drive
XEP enb EN VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u      $ always-on inverter, small: leaks only nA
XEN enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u         $ always-on inverter NMOS: half the PMOS width
XHDP hgd enb VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u    $ VDDD header driver: hgd = EN, so the header is on while EN is high
XHDN hgd enb VSS VSS sg13_lv_nmos w=0.6u l=0.13u       $ header driver NMOS: half the PMOS width
XHGI hgdb hgd VDDD VDDD sg13_lv_pmos w=2u l=0.13u     $ header gate = not EN at VDDD: drives the 40 um gate in about 0.1 ns
XHGN hgdb hgd VSS VSS sg13_lv_nmos w=1u l=0.13u        $ header gate driver NMOS: half the PMOS width
XHD VDDD_SW hgdb VDDD VDDD sg13_lv_pmos w=40u l=0.13u ng=20 $ VDDD header: logic peaks near 2 mA with about 30 mV drop
* level shifter EN -> VDDA
XLN1 lsb EN VSS VSS sg13_lv_nmos w=1u l=0.13u         $ pull-downs 3x stronger than the cross-coupled pull-ups
XLN2 ls enb VSS VSS sg13_lv_nmos w=1u l=0.13u          $ level-shifter pull-down, as XLN1
XLP1 lsb ls VDDA VDDA sg13_lv_pmos w=0.3u l=0.26u     $ weak cross-coupled PMOS, long for a safe flip over 0.24 V of rail split
XLP2 ls lsb VDDA VDDA sg13_lv_pmos w=0.3u l=0.26u      $ level-shifter cross-coupled PMOS, as XLP1
* ls = EN at VDDA level; PD = not ls; header gate = PD
XPAP PD ls VDDA VDDA sg13_lv_pmos w=2u l=0.13u        $ PD drives the VDDA header gate and the analog PD inputs
XPAN PD ls VSS VSS sg13_lv_nmos w=1u l=0.13u           $ PD driver NMOS: half the PMOS width
XHA VDDA_SW PD VDDA VDDA sg13_lv_pmos w=20u l=0.13u ng=10  $ VDDA header: analog peaks near 0.5 mA with about 20 mV drop
XDCA VDDA_SW VSS cap_cmim w=52u l=52u                     $ 4 pF reservoir: the header's ripple made the shrink follow the pulse width
* RST_N: slow chain on VDDD_SW from not PD (at VDDD level: hgd = EN)
XR1P r1 hgd VDDD_SW VDDD_SW sg13_lv_pmos w=0.3u l=2u  $ long channel: each inverter adds about 1 ns after VDDD_SW rises
XR1N r1 hgd VSS VSS sg13_lv_nmos w=0.15u l=2u          $ slow chain NMOS: long channel, half the PMOS width
XR2P r2 r1 VDDD_SW VDDD_SW sg13_lv_pmos w=0.3u l=2u    $ slow chain PMOS, as XR1P
XR2N r2 r1 VSS VSS sg13_lv_nmos w=0.15u l=2u           $ slow chain NMOS: long channel, half the PMOS width
XR3P r3 r2 VDDD_SW VDDD_SW sg13_lv_pmos w=0.3u l=2u    $ slow chain PMOS, as XR1P
XR3N r3 r2 VSS VSS sg13_lv_nmos w=0.15u l=2u           $ slow chain NMOS: long channel, half the PMOS width
XR4P RST_N r3 VDDD_SW VDDD_SW sg13_lv_pmos w=0.6u l=0.13u  $ output inverter: drives the logic's reset net
XR4N RST_N r3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u      $ RST_N output inverter NMOS: half the PMOS width
XCR RST_N VSS cparasitic c=5f                             $ wire estimate: reset net across the logic
.ends pdsw
