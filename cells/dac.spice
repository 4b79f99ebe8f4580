* ----------------------------------------------------------------------------------------------
* dac.spice: driven ring bias, steered trim currents, code latches
* ----------------------------------------------------------------------------------------------

* ---- Gates ------------------------------------------------------------------------------------
.subckt dac_inv A Y VDD VSS
XP     Y    A      VDD     VDD     sg13_lv_pmos w=0.6u  l=0.13u  $ 2x the NMOS width: centred trip point
XN     Y    A      VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u  $ minimum practical width
.ends dac_inv

* keeper: the latch's feedback, overdriven by a write gate
.subckt dac_keep A Y VDD VSS
XP     Y    A      VDD     VDD     sg13_lv_pmos w=0.15u l=1u     $ weak: a write gate beats it about 10 to 1
XN     Y    A      VSS     VSS     sg13_lv_nmos w=0.15u l=1u     $ weak
.ends dac_keep

.subckt dac_nand2 A B Y VDD VSS
XP1    Y    A      VDD     VDD     sg13_lv_pmos w=0.6u  l=0.13u  $ parallel pull-up
XP2    Y    B      VDD     VDD     sg13_lv_pmos w=0.6u  l=0.13u  $ parallel pull-up
XN1    Y    A      m       VSS     sg13_lv_nmos w=0.6u  l=0.13u  $ series pull-down: 2x for the stack
XN2    m    B      VSS     VSS     sg13_lv_nmos w=0.6u  l=0.13u  $ series pull-down
.ends dac_nand2

.subckt dac_nor2 A B Y VDD VSS
XP1    m    A      VDD     VDD     sg13_lv_pmos w=0.6u  l=0.13u  $ series pull-up
XP2    Y    B      m       VDD     sg13_lv_pmos w=0.6u  l=0.13u  $ series pull-up
XN1    Y    A      VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u  $ parallel pull-down
XN2    Y    B      VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u  $ parallel pull-down
.ends dac_nor2

* transmission gate: on while G is high and GB low
.subckt dac_tg A B G GB VDD VSS
XN     A    G      B       VSS     sg13_lv_nmos w=0.3u  l=0.13u  $ minimum switch: it drives a gate
XP     A    GB     B       VDD     sg13_lv_pmos w=0.6u  l=0.13u  $ 2x the NMOS width
.ends dac_tg

* ---- Dac --------------------------------------------------------------------------------------
.subckt dac IREF PD CLR TRIM C0 C1 C2 C3 C4 T0 T1 T2 T3 T4 LOAD CODE0 CODE1 CODE2 CODE3 CODE4
+ VBN VBNS VBP VBPS VBSN VBSP VDDA VDDA_SW VSS

* ---- always on (VDDA): write gates ----
XPDB   PD   pdb    VDDA VSS dac_inv                              $ pdb = not PD
XLN    LOAD pdb    nl   VDDA VSS dac_nand2                       $ write only while PD is low
XLI    nl   l      VDDA VSS dac_inv
XTI    TRIM trimb  VDDA VSS dac_inv
XGTN   l    TRIM   gtb  VDDA VSS dac_nand2                       $ write T while TRIM is high
XGTI   gtb  gt     VDDA VSS dac_inv
XGCN   l    trimb  gcb  VDDA VSS dac_nand2                       $ write C otherwise
XGCI   gcb  gc     VDDA VSS dac_inv

* ---- always on (VDDA): code latches and isolation ----
* s holds the bit. The isolation NOR puts 0 on CODE while PD is high, so no kept 1 reaches the
* unpowered VDDA_SW side; while EN is high it is the readback.
XWT0   T0   s0     gt   gtb  VDDA VSS dac_tg                   $ trial code in
XWC0   C0   s0     gc   gcb  VDDA VSS dac_tg                   $ CODE_IN in
XLA0   s0   sb0    VDDA VSS dac_inv                         $ latch forward
XLB0   sb0  s0     VDDA VSS dac_keep                        $ latch keeper
XIS0   sb0  PD     CODE0 VDDA VSS dac_nor2                    $ isolation gate and readback
XWT1   T1   s1     gt   gtb  VDDA VSS dac_tg                   $ trial code in
XWC1   C1   s1     gc   gcb  VDDA VSS dac_tg                   $ CODE_IN in
XLA1   s1   sb1    VDDA VSS dac_inv                         $ latch forward
XLB1   sb1  s1     VDDA VSS dac_keep                        $ latch keeper
XIS1   sb1  PD     CODE1 VDDA VSS dac_nor2                    $ isolation gate and readback
XWT2   T2   s2     gt   gtb  VDDA VSS dac_tg                   $ trial code in
XWC2   C2   s2     gc   gcb  VDDA VSS dac_tg                   $ CODE_IN in
XLA2   s2   sb2    VDDA VSS dac_inv                         $ latch forward
XLB2   sb2  s2     VDDA VSS dac_keep                        $ latch keeper
XIS2   sb2  PD     CODE2 VDDA VSS dac_nor2                    $ isolation gate and readback
XWT3   T3   s3     gt   gtb  VDDA VSS dac_tg                   $ trial code in
XWC3   C3   s3     gc   gcb  VDDA VSS dac_tg                   $ CODE_IN in
XLA3   s3   sb3    VDDA VSS dac_inv                         $ latch forward
XLB3   sb3  s3     VDDA VSS dac_keep                        $ latch keeper
XIS3   sb3  PD     CODE3 VDDA VSS dac_nor2                    $ isolation gate and readback
XWT4   T4   s4     gt   gtb  VDDA VSS dac_tg                   $ trial code in
XWC4   C4   s4     gc   gcb  VDDA VSS dac_tg                   $ CODE_IN in
XLA4   s4   sb4    VDDA VSS dac_inv                         $ latch forward
XLB4   sb4  s4     VDDA VSS dac_keep                        $ latch keeper
XIS4   sb4  PD     CODE4 VDDA VSS dac_nor2                    $ isolation gate and readback

* ---- switched (VDDA_SW): code selector ----
XSN    TRIM pdb    selb VDDA_SW VSS dac_nand2                    $ sel = TRIM and not PD
XSI    selb sel    VDDA_SW VSS dac_inv
XMT0   T0   e0     sel  selb VDDA_SW VSS dac_tg                $ trial bit while sel
XML0   CODE0 e0    selb sel  VDDA_SW VSS dac_tg                $ latched bit otherwise
XEI0   e0   eb0    VDDA_SW VSS dac_inv
XMT1   T1   e1     sel  selb VDDA_SW VSS dac_tg                $ trial bit while sel
XML1   CODE1 e1    selb sel  VDDA_SW VSS dac_tg                $ latched bit otherwise
XEI1   e1   eb1    VDDA_SW VSS dac_inv
XMT2   T2   e2     sel  selb VDDA_SW VSS dac_tg                $ trial bit while sel
XML2   CODE2 e2    selb sel  VDDA_SW VSS dac_tg                $ latched bit otherwise
XEI2   e2   eb2    VDDA_SW VSS dac_inv
XMT3   T3   e3     sel  selb VDDA_SW VSS dac_tg                $ trial bit while sel
XML3   CODE3 e3    selb sel  VDDA_SW VSS dac_tg                $ latched bit otherwise
XEI3   e3   eb3    VDDA_SW VSS dac_inv
XMT4   T4   e4     sel  selb VDDA_SW VSS dac_tg                $ trial bit while sel
XML4   CODE4 e4    selb sel  VDDA_SW VSS dac_tg                $ latched bit otherwise
XEI4   e4   eb4    VDDA_SW VSS dac_inv

* ---- switched (VDDA_SW): wake timing ----
* Two windows start when PD falls: a short one (about 20 ns at typical) that pulls the reference
* and VBP towards their fast sides, and the boost (about 300 ns), which holds the wake helpers on.
* CLR no longer boosts: the controller raises it at every re-arm, and a re-boost moved the lines
* shortly before the next hit.
XWR    VDDA_SW tq  VSS     rhigh    w=0.5u l=38u                 $ window: 38 um long for about 20 ns with 0.29 pF; the ring's gate RC is rhigh too
XWC    tq   VSS    cap_cmim w=14u l=14u                          $ window cap: 0.29 pF
XWD    tq   PD     VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u  $ window reset in power-down
XWI    tq   pre    VDDA_SW VSS dac_inv                           $ pre: high during the window
XWB    pre  preb   VDDA_SW VSS dac_inv
XTC    tm   VSS    cap_cmim w=18.3u l=18.3u                      $ boost timer cap: 0.5 pF
XTP    tm   preb   VDDA_SW VDDA_SW sg13_lv_pmos w=1u    l=0.13u  $ timer charged in the window
XTN    tm   nref   VSS     VSS     sg13_lv_nmos w=0.35u l=12u    $ 1 uA from the N replica: 0.5 pF over 0.6 V in about 300 ns
XBI    tm   boostb VDDA_SW VSS dac_inv                           $ boost while the timer is above the trip point
XBB    boostb boost VDDA_SW VSS dac_inv

* ---- references ----
* Replicas at the ring starvers' gate voltage (NMOS w 7 um l 4 um at 70 uA, PMOS w 16 um l 3 um
* at 50 uA; cells/ring.spice). A narrow replica at the same current per um sat 30 mV (N) and
* 68 mV (P) off the starver, so each replica's geometry was picked by a DC sweep of W and L.
XSWI   IREF PD     nref    VDDA    sg13_lv_pmos w=2u    l=0.13u  $ IREF opens in power-down; PMOS, since nref sits at 0.70 V
XRN    nref nref   VSS     VSS     sg13_lv_nmos w=3u    l=12u    $ N replica at 10 uA: within 1, 6, 3 mV of the starver (typ, slow, fast)
XRP    vbpr vbpr   VDDA_SW VDDA_SW sg13_lv_pmos w=1.5u  l=8u     $ P replica at 2 uA: within 3 mV of the starver at all three corners
XMD    vbpr nref   VSS     VSS     sg13_lv_nmos w=0.65u l=12u    $ 2 uA into the P replica
XMB    pt   nref   VSS     VSS     sg13_lv_nmos w=0.35u l=12u    $ 1 uA into pt: at w 0.3 um the trim legs ran 13 % low
XPT    pt   pt     VDDA_SW VDDA_SW sg13_lv_pmos w=2u    l=1u     $ 0.5 uA/um: gm/ID 12, low saturation voltage for tails and units
* IREF alone took nref up in about 60 ns. In the window a pull-up drives nref above its value,
* so the diode and every mirror of it settle from the fast (over-driven) side.
XPRE   nref preb   VDDA_SW VDDA_SW sg13_lv_pmos w=0.5u  l=1u     $ nref pull-up in the window: +60 mV at 50 ns, typical; l 2 um left fast 140 mV short at 40 ns

* ---- VBN amplifier: unity buffer of the N replica, the line is its load ----
* VBNS and VBPS sense the lines at the ring (the macro ties them to VBN and VBP); the stability
* bench breaks the loop there.
XNA1   dn   nref   tn      VSS     sg13_lv_nmos w=3u    l=1u     $ pair: weak inversion idle
XNA2   VBN  VBNS   tn      VSS     sg13_lv_nmos w=3u    l=1u     $ pair
XNL1   dn   dn     VDDA_SW VDDA_SW sg13_lv_pmos w=2u    l=1u     $ mirror: the helper is 32 copies, so kept small
XNL2   VBN  dn     VDDA_SW VDDA_SW sg13_lv_pmos w=2u    l=1u     $ mirror
XNT1   tn   nref   VSS     VSS     sg13_lv_nmos w=0.5u  l=12u    $ idle tail: 1.6 uA straight from the N replica
* The ring's local 50 kohm per stage make the line's load resistive above 17 MHz (4.2 kohm for
* twelve): the output cap keeps the loop's crossing on a capacitive load.
XNCO   VBN  VSS    cap_cmim w=18.3u l=18.3u                      $ output cap: 0.5 pF

* ---- VBP amplifier: unity buffer of the P replica ----
XPA1   dp   vbpr   tp      VDDA_SW sg13_lv_pmos w=4u    l=1u     $ pair: the helper is 32 copies on the replica, so kept small
XPA2   VBP  VBPS   tp      VDDA_SW sg13_lv_pmos w=4u    l=1u     $ pair
XPL1   dp   dp     VSS     VSS     sg13_lv_nmos w=1u    l=1u     $ mirror
XPL2   VBP  dp     VSS     VSS     sg13_lv_nmos w=1u    l=1u     $ mirror
XPT1   tp   pt     VDDA_SW VDDA_SW sg13_lv_pmos w=5u    l=1u     $ idle tail: 2.5 uA, 2.5x pt
XPCO   VBP  VDDA_SW cap_cmim w=25.8u l=25.8u                     $ output cap: 1 pF; without it the boosted loop crossed at 2.2 GHz with 34 deg
* VBP starts at the rail, 0.83 V from its value, and the gates lag behind their local RC. In the
* window the line is pulled to VSS, which brings the gates most of the way in about 20 ns.
XPDL   VBP  pre    VSS     VSS     sg13_lv_nmos w=1u    l=0.13u  $ VBP pull-down in the window

* ---- wake helpers ----
* Each helper is 32 copies of its idle amplifier, fingers and current per finger alike, so its
* equilibrium is the idle one's; a boosted tail scaled from the idle one had moved it by 5 to
* 11 mV. A helper reaches the line and its sense only through gates that open with the boost, so
* its release leaves its own nodes behind. Tails come from resistor biases, which start at once;
* the N replica is too slow and too loaded to feed them.
XNBR   nbr  nb     VSS     rhigh    w=0.5u l=24u                 $ N helper bias: about 10 uA
XNBS   nbr  boostb VDDA_SW VDDA_SW sg13_lv_pmos w=1u    l=0.13u  $ bias switch
XNBD   nb   nb     VSS     VSS     sg13_lv_nmos w=2u    l=1u     $ bias diode
XPBR   pbr  pb     VSS     rhigh    w=0.5u l=24u                 $ P helper bias: about 10 uA
XPBS   pbr  boost  VSS     VSS     sg13_lv_nmos w=1u    l=0.13u  $ bias switch
XPBD   pb   pb     VDDA_SW VDDA_SW sg13_lv_pmos w=4u    l=1u     $ bias diode
XNH1   dnh  nref   tnh     VSS     sg13_lv_nmos w=96u   l=1u ng=32   $ N helper pair: 32x XNA1
XNH2   onh  snh    tnh     VSS     sg13_lv_nmos w=96u   l=1u ng=32   $ N helper pair
XNHL1  dnh  dnh    VDDA_SW VDDA_SW sg13_lv_pmos w=64u   l=1u ng=32   $ N helper mirror: 32x XNL1
XNHL2  onh  dnh    VDDA_SW VDDA_SW sg13_lv_pmos w=64u   l=1u ng=32   $ N helper mirror
XNHT   tnh  nb     VSS     VSS     sg13_lv_nmos w=10u   l=1u ng=5    $ N helper tail: about 50 uA, 32x the idle tail
XNHO   onh  VBN    boost boostb VDDA_SW VSS dac_tg               $ N helper output gate
XNHS   snh  VBNS   boost boostb VDDA_SW VSS dac_tg               $ N helper sense gate
* The P helper follows its own replica, four copies of XRP fed by four copies of XMD: its
* 128 um pair on vbpr itself left the P replica 350 mV short at 100 ns.
XRPH   vbprh vbprh VDDA_SW VDDA_SW sg13_lv_pmos w=6u    l=8u ng=4    $ P helper replica: 4x XRP
XMDH   smh  nref   VSS     VSS     sg13_lv_nmos w=2.6u  l=12u ng=4   $ 4x XMD: 8 uA
XSMH   smh  boost  vbprh   VSS     sg13_lv_nmos w=4u    l=0.13u      $ drain-side switch: on the source it cost 3 mV of replica voltage
XRPS   vbprh vbpr  boost boostb VDDA_SW VSS dac_tg               $ joins the replicas while boosted
XRPD   vbprh pre   VSS     VSS     sg13_lv_nmos w=0.3u  l=0.5u   $ replica pull-down in the window
XPH1   dph  vbprh  tph     VDDA_SW sg13_lv_pmos w=128u  l=1u ng=32   $ P helper pair: 32x XPA1
XPH2   oph  sph    tph     VDDA_SW sg13_lv_pmos w=128u  l=1u ng=32   $ P helper pair
XPHL1  dph  dph    VSS     VSS     sg13_lv_nmos w=32u   l=1u ng=32   $ P helper mirror: 32x XPL1
XPHL2  oph  dph    VSS     VSS     sg13_lv_nmos w=32u   l=1u ng=32   $ P helper mirror
XPHT   tph  pb     VDDA_SW VDDA_SW sg13_lv_pmos w=32u   l=1u ng=8    $ P helper tail: about 80 uA, 32x the idle tail
XPHO   oph  VBP    boost boostb VDDA_SW VSS dac_tg               $ P helper output gate
XPHS   sph  VBPS   boost boostb VDDA_SW VSS dac_tg               $ P helper sense gate
* Off, the helpers' inner nodes are held at their off levels: left floating, the operating point
* with the boost off failed to converge at slow.
* tnh has no keeper: held at VSS, it let the helper pair run 80 uA from dnh at idle.
XKNB   nb   boostb VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u  $ N bias off
XKND   dnh  boost  VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u  $ N helper mirror off
XKNO   onh  boost  VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u  $ N helper output
XKNS   snh  boostb VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u  $ N helper sense
XKPB   pb   boost  VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u  $ P bias off
XKPT   tph  boost  VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u  $ P helper tail node
XKPD   dph  boostb VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u  $ P helper mirror off
XKPO   oph  boostb VSS     VSS     sg13_lv_nmos w=0.3u  l=0.13u  $ P helper output
XKPS   sph  boost  VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u  $ P helper sense
XKPR   vbprh boost VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u  $ P helper replica

* ---- trim legs: base currents and steered code groups ----
* Each group's current goes to the VBSN diode while its bit is 1 and to the VBSP leg while it
* is 0, so the two legs always sum to the same current. A group is one device of 0.15 um fingers:
* with w = 2^i x 0.15 um in one finger the narrow unit and the wide groups differed, and the
* element's loss rose by 1.7 ps from code 15 to 16.
XBN    VBSN pt     VDDA_SW VDDA_SW sg13_lv_pmos w=5.66u l=1u     $ VBSN base: 3.0 uA
XBB0   lb   pt     VDDA_SW VDDA_SW sg13_lv_pmos w=2.75u l=1u     $ VBSP base: 1.4 uA
XU0    g0   pt     VDDA_SW VDDA_SW sg13_lv_pmos w=0.15u l=1.5u ng=1  $ group 0: 1 finger of w 0.15 um
XSA0   VBSN eb0    g0      VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u  $ to VBSN while bit 0 is 1
XSB0   lb   e0     g0      VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u  $ to the VBSP leg while bit 0 is 0
XU1    g1   pt     VDDA_SW VDDA_SW sg13_lv_pmos w=0.3u  l=1.5u ng=2  $ group 1: 2 fingers
XSA1   VBSN eb1    g1      VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u
XSB1   lb   e1     g1      VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u
XU2    g2   pt     VDDA_SW VDDA_SW sg13_lv_pmos w=0.6u  l=1.5u ng=4  $ group 2: 4 fingers
XSA2   VBSN eb2    g2      VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u
XSB2   lb   e2     g2      VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u
XU3    g3   pt     VDDA_SW VDDA_SW sg13_lv_pmos w=1.2u  l=1.5u ng=8  $ group 3: 8 fingers
XSA3   VBSN eb3    g3      VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u
XSB3   lb   e3     g3      VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u
XU4    g4   pt     VDDA_SW VDDA_SW sg13_lv_pmos w=2.4u  l=1.5u ng=16 $ group 4: 16 fingers
XSA4   VBSN eb4    g4      VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u
XSB4   lb   e4     g4      VDDA_SW sg13_lv_pmos w=0.3u  l=0.13u
XDSN   VBSN VBSN   VSS     VSS     sg13_lv_nmos w=0.4u  l=1u     $ VBSN diode: the starver / 5
XDB    lb   lb     VSS     VSS     sg13_lv_nmos w=0.4u  l=1u     $ VBSP leg diode
XMP    VBSP lb     VSS     VSS     sg13_lv_nmos w=0.4u  l=1u     $ VBSP leg mirror, 1:1
XDSP   VBSP VBSP   VDDA_SW VDDA_SW sg13_lv_pmos w=0.8u  l=1u     $ VBSP diode: the starver / 5
.ends dac
