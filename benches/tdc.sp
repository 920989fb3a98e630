tdc: the TDC (yl_pfd, yl_gro, yl_gcnt) on ref and div at 50 MHz: 16-cycle mean error, torn readings, reset
* What it runs (the schedule is SCHEDULE in benches/tdc_post.py, which writes the div and rst PWL below and checks
* every measured interval against it): 1 cycle under rst from power-up; twice: 2 pulses of odd lengths (0.33 to
* 1.17 ns) that leave the ring, count and h anywhere, one cycle under rst, 3 readings (one with div first); then
* the sweep: div - ref = 180 to 234 ps in 18 ps steps (about one LSB at ss; about 4 LSB of offset as in lock), 16
* cycles each, in which the held phase moves 4 to 5 states a cycle across every turn boundary; then 16 readings at
* 60 ps and 16 at 460 ps, which trim gain and offset apart from the swept points (review R15).
* 109 reference cycles, 2.18 us (173 with the first 8-point sweep: docs/design-notes.md, CI's CPU budget).
* Sources: ref and div through 50 ohm with 100 ps edges (the reference buffer's and divider's), div falling with ref
* (the PFD acts on rising edges only; the two falls at once cost one burst of small steps, not two), rst from the
* logic through a kit buf_2. Loads: every output on a kit buf_1 (the logic's input cell). Supply: an ideal source
* behind 1 ohm (the package's resistance; its 1 nH is left out: this row is not a supply test, and its ringing after
* every edge cost a third of the run's time points) with the IP's vddd decoupling; the TDC's own current through a
* meter.
* Writes tdc.raw; benches/tdc_post.py (run after the deck, in the run folder) decodes the readings with
* measure/tdc.py and prints mean16_err_ps (trimmed from the two outer intervals, R15), mean16_err_local_ps,
* lsb_ps, lsb_lock_ps, torn, reset_errors and the rest.
.include $ROOT/blocks/yl_tdc.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply: ideal source behind the package's 1 ohm, and the IP's vddd decoupling (yl_decap as yl_analog has it)
vsup vs 0 {vdd}
rsup vs vddd 1
xdec vddd 0 yl_decap
vmeter vddd vddd_t 0                                   ; meter for the TDC's own supply current

* ref: 50 MHz, 50 % at 2 ns + 20 ns k, 100 ps edges, through 50 ohm
vref aref 0 pulse(0 {vdd} 1.95n 100p 100p 9.9n 20n)
rref aref ref 50
* div: one rising edge a cycle at ref + the scheduled interval (tdc_post.py --pwl), falling with ref, through 50 ohm
vdiv adiv 0 pwl(0 0 2150p 0 2250p {vdd} 11950p {vdd} 12050p 0 22380p 0 22480p {vdd} 31950p {vdd} 32050p 0
+ 43120p 0 43220p {vdd} 51950p {vdd} 52050p 0 62150p 0 62250p {vdd} 71950p {vdd} 72050p 0 82570p 0 82670p {vdd}
+ 91950p {vdd} 92050p 0 101640p 0 101740p {vdd} 111950p {vdd} 112050p 0 122430p 0 122530p {vdd} 131950p {vdd}
+ 132050p 0 142840p 0 142940p {vdd} 151950p {vdd} 152050p 0 162280p 0 162380p {vdd} 171950p {vdd} 172050p 0
+ 182150p 0 182250p {vdd} 191950p {vdd} 192050p 0 201410p 0 201510p {vdd} 211950p {vdd} 212050p 0 222710p 0
+ 222810p {vdd} 231950p {vdd} 232050p 0 243000p 0 243100p {vdd} 251950p {vdd} 252050p 0 262130p 0 262230p {vdd}
+ 271950p {vdd} 272050p 0 282130p 0 282230p {vdd} 291950p {vdd} 292050p 0 302130p 0 302230p {vdd} 311950p {vdd}
+ 312050p 0 322130p 0 322230p {vdd} 331950p {vdd} 332050p 0 342130p 0 342230p {vdd} 351950p {vdd} 352050p 0
+ 362130p 0 362230p {vdd} 371950p {vdd} 372050p 0 382130p 0 382230p {vdd} 391950p {vdd} 392050p 0 402130p 0
+ 402230p {vdd} 411950p {vdd} 412050p 0 422130p 0 422230p {vdd} 431950p {vdd} 432050p 0 442130p 0 442230p {vdd}
+ 451950p {vdd} 452050p 0 462130p 0 462230p {vdd} 471950p {vdd} 472050p 0 482130p 0 482230p {vdd} 491950p {vdd}
+ 492050p 0 502130p 0 502230p {vdd} 511950p {vdd} 512050p 0 522130p 0 522230p {vdd} 531950p {vdd} 532050p 0
+ 542130p 0 542230p {vdd} 551950p {vdd} 552050p 0 562130p 0 562230p {vdd} 571950p {vdd} 572050p 0 582148p 0
+ 582248p {vdd} 591950p {vdd} 592050p 0 602148p 0 602248p {vdd} 611950p {vdd} 612050p 0 622148p 0 622248p {vdd}
+ 631950p {vdd} 632050p 0 642148p 0 642248p {vdd} 651950p {vdd} 652050p 0 662148p 0 662248p {vdd} 671950p {vdd}
+ 672050p 0 682148p 0 682248p {vdd} 691950p {vdd} 692050p 0 702148p 0 702248p {vdd} 711950p {vdd} 712050p 0
+ 722148p 0 722248p {vdd} 731950p {vdd} 732050p 0 742148p 0 742248p {vdd} 751950p {vdd} 752050p 0 762148p 0
+ 762248p {vdd} 771950p {vdd} 772050p 0 782148p 0 782248p {vdd} 791950p {vdd} 792050p 0 802148p 0 802248p {vdd}
+ 811950p {vdd} 812050p 0 822148p 0 822248p {vdd} 831950p {vdd} 832050p 0 842148p 0 842248p {vdd} 851950p {vdd}
+ 852050p 0 862148p 0 862248p {vdd} 871950p {vdd} 872050p 0 882148p 0 882248p {vdd} 891950p {vdd} 892050p 0
+ 902166p 0 902266p {vdd} 911950p {vdd} 912050p 0 922166p 0 922266p {vdd} 931950p {vdd} 932050p 0 942166p 0
+ 942266p {vdd} 951950p {vdd} 952050p 0 962166p 0 962266p {vdd} 971950p {vdd} 972050p 0 982166p 0 982266p {vdd}
+ 991950p {vdd} 992050p 0 1002166p 0 1002266p {vdd} 1011950p {vdd} 1012050p 0 1022166p 0 1022266p {vdd}
+ 1031950p {vdd} 1032050p 0 1042166p 0 1042266p {vdd} 1051950p {vdd} 1052050p 0 1062166p 0 1062266p {vdd}
+ 1071950p {vdd} 1072050p 0 1082166p 0 1082266p {vdd} 1091950p {vdd} 1092050p 0 1102166p 0 1102266p {vdd}
+ 1111950p {vdd} 1112050p 0 1122166p 0 1122266p {vdd} 1131950p {vdd} 1132050p 0 1142166p 0 1142266p {vdd}
+ 1151950p {vdd} 1152050p 0 1162166p 0 1162266p {vdd} 1171950p {vdd} 1172050p 0 1182166p 0 1182266p {vdd}
+ 1191950p {vdd} 1192050p 0 1202166p 0 1202266p {vdd} 1211950p {vdd} 1212050p 0 1222184p 0 1222284p {vdd}
+ 1231950p {vdd} 1232050p 0 1242184p 0 1242284p {vdd} 1251950p {vdd} 1252050p 0 1262184p 0 1262284p {vdd}
+ 1271950p {vdd} 1272050p 0 1282184p 0 1282284p {vdd} 1291950p {vdd} 1292050p 0 1302184p 0 1302284p {vdd}
+ 1311950p {vdd} 1312050p 0 1322184p 0 1322284p {vdd} 1331950p {vdd} 1332050p 0 1342184p 0 1342284p {vdd}
+ 1351950p {vdd} 1352050p 0 1362184p 0 1362284p {vdd} 1371950p {vdd} 1372050p 0 1382184p 0 1382284p {vdd}
+ 1391950p {vdd} 1392050p 0 1402184p 0 1402284p {vdd} 1411950p {vdd} 1412050p 0 1422184p 0 1422284p {vdd}
+ 1431950p {vdd} 1432050p 0 1442184p 0 1442284p {vdd} 1451950p {vdd} 1452050p 0 1462184p 0 1462284p {vdd}
+ 1471950p {vdd} 1472050p 0 1482184p 0 1482284p {vdd} 1491950p {vdd} 1492050p 0 1502184p 0 1502284p {vdd}
+ 1511950p {vdd} 1512050p 0 1522184p 0 1522284p {vdd} 1531950p {vdd} 1532050p 0 1542010p 0 1542110p {vdd}
+ 1551950p {vdd} 1552050p 0 1562010p 0 1562110p {vdd} 1571950p {vdd} 1572050p 0 1582010p 0 1582110p {vdd}
+ 1591950p {vdd} 1592050p 0 1602010p 0 1602110p {vdd} 1611950p {vdd} 1612050p 0 1622010p 0 1622110p {vdd}
+ 1631950p {vdd} 1632050p 0 1642010p 0 1642110p {vdd} 1651950p {vdd} 1652050p 0 1662010p 0 1662110p {vdd}
+ 1671950p {vdd} 1672050p 0 1682010p 0 1682110p {vdd} 1691950p {vdd} 1692050p 0 1702010p 0 1702110p {vdd}
+ 1711950p {vdd} 1712050p 0 1722010p 0 1722110p {vdd} 1731950p {vdd} 1732050p 0 1742010p 0 1742110p {vdd}
+ 1751950p {vdd} 1752050p 0 1762010p 0 1762110p {vdd} 1771950p {vdd} 1772050p 0 1782010p 0 1782110p {vdd}
+ 1791950p {vdd} 1792050p 0 1802010p 0 1802110p {vdd} 1811950p {vdd} 1812050p 0 1822010p 0 1822110p {vdd}
+ 1831950p {vdd} 1832050p 0 1842010p 0 1842110p {vdd} 1851950p {vdd} 1852050p 0 1862410p 0 1862510p {vdd}
+ 1871950p {vdd} 1872050p 0 1882410p 0 1882510p {vdd} 1891950p {vdd} 1892050p 0 1902410p 0 1902510p {vdd}
+ 1911950p {vdd} 1912050p 0 1922410p 0 1922510p {vdd} 1931950p {vdd} 1932050p 0 1942410p 0 1942510p {vdd}
+ 1951950p {vdd} 1952050p 0 1962410p 0 1962510p {vdd} 1971950p {vdd} 1972050p 0 1982410p 0 1982510p {vdd}
+ 1991950p {vdd} 1992050p 0 2002410p 0 2002510p {vdd} 2011950p {vdd} 2012050p 0 2022410p 0 2022510p {vdd}
+ 2031950p {vdd} 2032050p 0 2042410p 0 2042510p {vdd} 2051950p {vdd} 2052050p 0 2062410p 0 2062510p {vdd}
+ 2071950p {vdd} 2072050p 0 2082410p 0 2082510p {vdd} 2091950p {vdd} 2092050p 0 2102410p 0 2102510p {vdd}
+ 2111950p {vdd} 2112050p 0 2122410p 0 2122510p {vdd} 2131950p {vdd} 2132050p 0 2142410p 0 2142510p {vdd}
+ 2151950p {vdd} 2152050p 0 2162410p 0 2162510p {vdd} 2171950p {vdd} 2172050p 0)
rdiv adiv div 50
* rst: from the logic, changing on its clock (10 ns after ref), through 50 ohm into a kit buf_2 on vddd
vrst arst 0 pwl(0 {vdd} 11950p {vdd} 12050p 0 51950p 0 52050p {vdd} 71950p {vdd} 72050p 0 171950p 0
+ 172050p {vdd} 191950p {vdd} 192050p 0)
rrst arst brst 50
xbrst brst 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2

* the TDC
xdut vddd_t 0 ref div rst en st sign ph0 ph1 ph2 ph3 ph4 ph5 ph6 c0 c1 c2 c3 c4 c5 h yl_tdc

* its loads: the logic's input cells, one kit buf_1 on vddd at each output, and 5 fF of wire past each
xb0 ph0 0 0 vddd vddd bph0 sky130_fd_sc_hd__buf_1
xb1 ph1 0 0 vddd vddd bph1 sky130_fd_sc_hd__buf_1
xb2 ph2 0 0 vddd vddd bph2 sky130_fd_sc_hd__buf_1
xb3 ph3 0 0 vddd vddd bph3 sky130_fd_sc_hd__buf_1
xb4 ph4 0 0 vddd vddd bph4 sky130_fd_sc_hd__buf_1
xb5 ph5 0 0 vddd vddd bph5 sky130_fd_sc_hd__buf_1
xb6 ph6 0 0 vddd vddd bph6 sky130_fd_sc_hd__buf_1
xb7 c0 0 0 vddd vddd bc0 sky130_fd_sc_hd__buf_1
xb8 c1 0 0 vddd vddd bc1 sky130_fd_sc_hd__buf_1
xb9 c2 0 0 vddd vddd bc2 sky130_fd_sc_hd__buf_1
xb10 c3 0 0 vddd vddd bc3 sky130_fd_sc_hd__buf_1
xb11 c4 0 0 vddd vddd bc4 sky130_fd_sc_hd__buf_1
xb12 c5 0 0 vddd vddd bc5 sky130_fd_sc_hd__buf_1
xb13 h 0 0 vddd vddd bh sky130_fd_sc_hd__buf_1
xb14 sign 0 0 vddd vddd bsign sky130_fd_sc_hd__buf_1
cb0 bph0 0 5f
cb1 bph1 0 5f
cb2 bph2 0 5f
cb3 bph3 0 5f
cb4 bph4 0 5f
cb5 bph5 0 5f
cb6 bph6 0 5f
cb7 bc0 0 5f
cb8 bc1 0 5f
cb9 bc2 0 5f
cb10 bc3 0 5f
cb11 bc4 0 5f
cb12 bc5 0 5f
cb13 bh 0 5f
cb14 bsign 0 5f
* wire loads of the bench's nets at the TDC's pins
cref ref 0 5f
cdiv div 0 5f
crst rst 0 3f

* bypass: a device whose terminal voltages moved less than the tolerances since its last evaluation keeps it (SPICE's
* bypass, off by default in ngspice); most of the 390 MOSFETs sit still most of a cycle. The same readings as without
* it (ss, 173-cycle schedule; st within 7 ps), 16 % less load time. trtol = 1, not ngspice's default 7: at 7 en ended
* 9 ps late and the ring advanced 2 to 3 % fewer states, unevenly over the sweep; it costs about 2.2 times the CPU.
* The figure is not converged at 1: on today's schematic at ss it reads 4.70 ps at trtol 7, 5.84 at 1 and 8.74 at 0.3
* (lsb_ps 64.0, 70.3, 72.0; trtol 0.1 did not finish in 30 minutes): docs/design-notes.md, session runs
.option method=trap bypass=1 trtol=1
.control
set num_threads=1
* max step 500 ps (printed step 0.5 ns): the solver's error control takes steps of a few ps on every edge and while
* the ring runs; between events only the st one-shot's RC ramps move, and 500 ps keeps st's timing within about
* 0.1 ns (st_delay; 1 ns widened its spread by 0.3 ns). 110 to 125 points and 540 to 760 Newton iterations a
* cycle (ss, tt, ff)
tran 0.5n 2182n 0 500p
write tdc.raw v(ref) v(div) v(en) v(st) v(rst) v(bph0) v(bph1) v(bph2) v(bph3) v(bph4) v(bph5) v(bph6) v(bc0) v(bc1) v(bc2) v(bc3) v(bc4) v(bc5) v(bh) v(bsign) i(vmeter) v(vddd_t)
.endc
.end
