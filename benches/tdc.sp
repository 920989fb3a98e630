tdc: the TDC (yl_pfd, yl_gro, yl_gcnt) on ref and div at 50 MHz: 16-cycle mean error, torn readings, reset
* What it runs (the schedule is SCHEDULE in benches/tdc_post.py, which writes the div and rst PWL below and checks
* every measured interval against it): 1 cycle under rst from power-up; twice: 2 pulses of odd lengths (0.33 to
* 1.17 ns) that leave the ring, count and h anywhere, one cycle under rst, 3 readings (one with div first); then
* the sweep: div - ref = 180 to 243 ps in 9 ps steps (one LSB at ss; about 4 LSB of offset as in lock), 16 cycles
* each, in which the held phase moves 4 to 5 states a cycle across every turn boundary; then 16 readings at 60 ps and
* 16 at 460 ps, which trim gain and offset apart from the swept points (review R15).
* 173 reference cycles, 3.46 us.
* Sources: ref and div through 50 ohm with 100 ps edges (the reference buffer's and divider's), rst from the logic
* through a kit buf_2. Loads: every output on a kit buf_1 (the logic's input cell). Supply: an ideal source behind
* 1 ohm (the package's resistance; its 1 nH is left out: this row is not a supply test, and its ringing after every
* edge cost a third of the run's time points) with the IP's vddd decoupling; the TDC's own current through a meter.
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
* div: one rising edge a cycle at ref + the scheduled interval (tdc_post.py --pwl), high for 10 ns, through 50 ohm
vdiv adiv 0 pwl(0 0 2150p 0 2250p {vdd} 12150p {vdd} 12250p 0 22380p 0 22480p {vdd} 32380p {vdd} 32480p 0
+ 43120p 0 43220p {vdd} 53120p {vdd} 53220p 0 62150p 0 62250p {vdd} 72150p {vdd} 72250p 0 82570p 0 82670p {vdd}
+ 92570p {vdd} 92670p 0 101640p 0 101740p {vdd} 111640p {vdd} 111740p 0 122430p 0 122530p {vdd} 132430p {vdd}
+ 132530p 0 142840p 0 142940p {vdd} 152840p {vdd} 152940p 0 162280p 0 162380p {vdd} 172280p {vdd} 172380p 0
+ 182150p 0 182250p {vdd} 192150p {vdd} 192250p 0 201410p 0 201510p {vdd} 211410p {vdd} 211510p 0 222710p 0
+ 222810p {vdd} 232710p {vdd} 232810p 0 243000p 0 243100p {vdd} 253000p {vdd} 253100p 0 262130p 0 262230p {vdd}
+ 272130p {vdd} 272230p 0 282130p 0 282230p {vdd} 292130p {vdd} 292230p 0 302130p 0 302230p {vdd} 312130p {vdd}
+ 312230p 0 322130p 0 322230p {vdd} 332130p {vdd} 332230p 0 342130p 0 342230p {vdd} 352130p {vdd} 352230p 0
+ 362130p 0 362230p {vdd} 372130p {vdd} 372230p 0 382130p 0 382230p {vdd} 392130p {vdd} 392230p 0 402130p 0
+ 402230p {vdd} 412130p {vdd} 412230p 0 422130p 0 422230p {vdd} 432130p {vdd} 432230p 0 442130p 0 442230p {vdd}
+ 452130p {vdd} 452230p 0 462130p 0 462230p {vdd} 472130p {vdd} 472230p 0 482130p 0 482230p {vdd} 492130p {vdd}
+ 492230p 0 502130p 0 502230p {vdd} 512130p {vdd} 512230p 0 522130p 0 522230p {vdd} 532130p {vdd} 532230p 0
+ 542130p 0 542230p {vdd} 552130p {vdd} 552230p 0 562130p 0 562230p {vdd} 572130p {vdd} 572230p 0 582139p 0
+ 582239p {vdd} 592139p {vdd} 592239p 0 602139p 0 602239p {vdd} 612139p {vdd} 612239p 0 622139p 0 622239p {vdd}
+ 632139p {vdd} 632239p 0 642139p 0 642239p {vdd} 652139p {vdd} 652239p 0 662139p 0 662239p {vdd} 672139p {vdd}
+ 672239p 0 682139p 0 682239p {vdd} 692139p {vdd} 692239p 0 702139p 0 702239p {vdd} 712139p {vdd} 712239p 0
+ 722139p 0 722239p {vdd} 732139p {vdd} 732239p 0 742139p 0 742239p {vdd} 752139p {vdd} 752239p 0 762139p 0
+ 762239p {vdd} 772139p {vdd} 772239p 0 782139p 0 782239p {vdd} 792139p {vdd} 792239p 0 802139p 0 802239p {vdd}
+ 812139p {vdd} 812239p 0 822139p 0 822239p {vdd} 832139p {vdd} 832239p 0 842139p 0 842239p {vdd} 852139p {vdd}
+ 852239p 0 862139p 0 862239p {vdd} 872139p {vdd} 872239p 0 882139p 0 882239p {vdd} 892139p {vdd} 892239p 0
+ 902148p 0 902248p {vdd} 912148p {vdd} 912248p 0 922148p 0 922248p {vdd} 932148p {vdd} 932248p 0 942148p 0
+ 942248p {vdd} 952148p {vdd} 952248p 0 962148p 0 962248p {vdd} 972148p {vdd} 972248p 0 982148p 0 982248p {vdd}
+ 992148p {vdd} 992248p 0 1002148p 0 1002248p {vdd} 1012148p {vdd} 1012248p 0 1022148p 0 1022248p {vdd}
+ 1032148p {vdd} 1032248p 0 1042148p 0 1042248p {vdd} 1052148p {vdd} 1052248p 0 1062148p 0 1062248p {vdd}
+ 1072148p {vdd} 1072248p 0 1082148p 0 1082248p {vdd} 1092148p {vdd} 1092248p 0 1102148p 0 1102248p {vdd}
+ 1112148p {vdd} 1112248p 0 1122148p 0 1122248p {vdd} 1132148p {vdd} 1132248p 0 1142148p 0 1142248p {vdd}
+ 1152148p {vdd} 1152248p 0 1162148p 0 1162248p {vdd} 1172148p {vdd} 1172248p 0 1182148p 0 1182248p {vdd}
+ 1192148p {vdd} 1192248p 0 1202148p 0 1202248p {vdd} 1212148p {vdd} 1212248p 0 1222157p 0 1222257p {vdd}
+ 1232157p {vdd} 1232257p 0 1242157p 0 1242257p {vdd} 1252157p {vdd} 1252257p 0 1262157p 0 1262257p {vdd}
+ 1272157p {vdd} 1272257p 0 1282157p 0 1282257p {vdd} 1292157p {vdd} 1292257p 0 1302157p 0 1302257p {vdd}
+ 1312157p {vdd} 1312257p 0 1322157p 0 1322257p {vdd} 1332157p {vdd} 1332257p 0 1342157p 0 1342257p {vdd}
+ 1352157p {vdd} 1352257p 0 1362157p 0 1362257p {vdd} 1372157p {vdd} 1372257p 0 1382157p 0 1382257p {vdd}
+ 1392157p {vdd} 1392257p 0 1402157p 0 1402257p {vdd} 1412157p {vdd} 1412257p 0 1422157p 0 1422257p {vdd}
+ 1432157p {vdd} 1432257p 0 1442157p 0 1442257p {vdd} 1452157p {vdd} 1452257p 0 1462157p 0 1462257p {vdd}
+ 1472157p {vdd} 1472257p 0 1482157p 0 1482257p {vdd} 1492157p {vdd} 1492257p 0 1502157p 0 1502257p {vdd}
+ 1512157p {vdd} 1512257p 0 1522157p 0 1522257p {vdd} 1532157p {vdd} 1532257p 0 1542166p 0 1542266p {vdd}
+ 1552166p {vdd} 1552266p 0 1562166p 0 1562266p {vdd} 1572166p {vdd} 1572266p 0 1582166p 0 1582266p {vdd}
+ 1592166p {vdd} 1592266p 0 1602166p 0 1602266p {vdd} 1612166p {vdd} 1612266p 0 1622166p 0 1622266p {vdd}
+ 1632166p {vdd} 1632266p 0 1642166p 0 1642266p {vdd} 1652166p {vdd} 1652266p 0 1662166p 0 1662266p {vdd}
+ 1672166p {vdd} 1672266p 0 1682166p 0 1682266p {vdd} 1692166p {vdd} 1692266p 0 1702166p 0 1702266p {vdd}
+ 1712166p {vdd} 1712266p 0 1722166p 0 1722266p {vdd} 1732166p {vdd} 1732266p 0 1742166p 0 1742266p {vdd}
+ 1752166p {vdd} 1752266p 0 1762166p 0 1762266p {vdd} 1772166p {vdd} 1772266p 0 1782166p 0 1782266p {vdd}
+ 1792166p {vdd} 1792266p 0 1802166p 0 1802266p {vdd} 1812166p {vdd} 1812266p 0 1822166p 0 1822266p {vdd}
+ 1832166p {vdd} 1832266p 0 1842166p 0 1842266p {vdd} 1852166p {vdd} 1852266p 0 1862175p 0 1862275p {vdd}
+ 1872175p {vdd} 1872275p 0 1882175p 0 1882275p {vdd} 1892175p {vdd} 1892275p 0 1902175p 0 1902275p {vdd}
+ 1912175p {vdd} 1912275p 0 1922175p 0 1922275p {vdd} 1932175p {vdd} 1932275p 0 1942175p 0 1942275p {vdd}
+ 1952175p {vdd} 1952275p 0 1962175p 0 1962275p {vdd} 1972175p {vdd} 1972275p 0 1982175p 0 1982275p {vdd}
+ 1992175p {vdd} 1992275p 0 2002175p 0 2002275p {vdd} 2012175p {vdd} 2012275p 0 2022175p 0 2022275p {vdd}
+ 2032175p {vdd} 2032275p 0 2042175p 0 2042275p {vdd} 2052175p {vdd} 2052275p 0 2062175p 0 2062275p {vdd}
+ 2072175p {vdd} 2072275p 0 2082175p 0 2082275p {vdd} 2092175p {vdd} 2092275p 0 2102175p 0 2102275p {vdd}
+ 2112175p {vdd} 2112275p 0 2122175p 0 2122275p {vdd} 2132175p {vdd} 2132275p 0 2142175p 0 2142275p {vdd}
+ 2152175p {vdd} 2152275p 0 2162175p 0 2162275p {vdd} 2172175p {vdd} 2172275p 0 2182184p 0 2182284p {vdd}
+ 2192184p {vdd} 2192284p 0 2202184p 0 2202284p {vdd} 2212184p {vdd} 2212284p 0 2222184p 0 2222284p {vdd}
+ 2232184p {vdd} 2232284p 0 2242184p 0 2242284p {vdd} 2252184p {vdd} 2252284p 0 2262184p 0 2262284p {vdd}
+ 2272184p {vdd} 2272284p 0 2282184p 0 2282284p {vdd} 2292184p {vdd} 2292284p 0 2302184p 0 2302284p {vdd}
+ 2312184p {vdd} 2312284p 0 2322184p 0 2322284p {vdd} 2332184p {vdd} 2332284p 0 2342184p 0 2342284p {vdd}
+ 2352184p {vdd} 2352284p 0 2362184p 0 2362284p {vdd} 2372184p {vdd} 2372284p 0 2382184p 0 2382284p {vdd}
+ 2392184p {vdd} 2392284p 0 2402184p 0 2402284p {vdd} 2412184p {vdd} 2412284p 0 2422184p 0 2422284p {vdd}
+ 2432184p {vdd} 2432284p 0 2442184p 0 2442284p {vdd} 2452184p {vdd} 2452284p 0 2462184p 0 2462284p {vdd}
+ 2472184p {vdd} 2472284p 0 2482184p 0 2482284p {vdd} 2492184p {vdd} 2492284p 0 2502193p 0 2502293p {vdd}
+ 2512193p {vdd} 2512293p 0 2522193p 0 2522293p {vdd} 2532193p {vdd} 2532293p 0 2542193p 0 2542293p {vdd}
+ 2552193p {vdd} 2552293p 0 2562193p 0 2562293p {vdd} 2572193p {vdd} 2572293p 0 2582193p 0 2582293p {vdd}
+ 2592193p {vdd} 2592293p 0 2602193p 0 2602293p {vdd} 2612193p {vdd} 2612293p 0 2622193p 0 2622293p {vdd}
+ 2632193p {vdd} 2632293p 0 2642193p 0 2642293p {vdd} 2652193p {vdd} 2652293p 0 2662193p 0 2662293p {vdd}
+ 2672193p {vdd} 2672293p 0 2682193p 0 2682293p {vdd} 2692193p {vdd} 2692293p 0 2702193p 0 2702293p {vdd}
+ 2712193p {vdd} 2712293p 0 2722193p 0 2722293p {vdd} 2732193p {vdd} 2732293p 0 2742193p 0 2742293p {vdd}
+ 2752193p {vdd} 2752293p 0 2762193p 0 2762293p {vdd} 2772193p {vdd} 2772293p 0 2782193p 0 2782293p {vdd}
+ 2792193p {vdd} 2792293p 0 2802193p 0 2802293p {vdd} 2812193p {vdd} 2812293p 0 2822010p 0 2822110p {vdd}
+ 2832010p {vdd} 2832110p 0 2842010p 0 2842110p {vdd} 2852010p {vdd} 2852110p 0 2862010p 0 2862110p {vdd}
+ 2872010p {vdd} 2872110p 0 2882010p 0 2882110p {vdd} 2892010p {vdd} 2892110p 0 2902010p 0 2902110p {vdd}
+ 2912010p {vdd} 2912110p 0 2922010p 0 2922110p {vdd} 2932010p {vdd} 2932110p 0 2942010p 0 2942110p {vdd}
+ 2952010p {vdd} 2952110p 0 2962010p 0 2962110p {vdd} 2972010p {vdd} 2972110p 0 2982010p 0 2982110p {vdd}
+ 2992010p {vdd} 2992110p 0 3002010p 0 3002110p {vdd} 3012010p {vdd} 3012110p 0 3022010p 0 3022110p {vdd}
+ 3032010p {vdd} 3032110p 0 3042010p 0 3042110p {vdd} 3052010p {vdd} 3052110p 0 3062010p 0 3062110p {vdd}
+ 3072010p {vdd} 3072110p 0 3082010p 0 3082110p {vdd} 3092010p {vdd} 3092110p 0 3102010p 0 3102110p {vdd}
+ 3112010p {vdd} 3112110p 0 3122010p 0 3122110p {vdd} 3132010p {vdd} 3132110p 0 3142410p 0 3142510p {vdd}
+ 3152410p {vdd} 3152510p 0 3162410p 0 3162510p {vdd} 3172410p {vdd} 3172510p 0 3182410p 0 3182510p {vdd}
+ 3192410p {vdd} 3192510p 0 3202410p 0 3202510p {vdd} 3212410p {vdd} 3212510p 0 3222410p 0 3222510p {vdd}
+ 3232410p {vdd} 3232510p 0 3242410p 0 3242510p {vdd} 3252410p {vdd} 3252510p 0 3262410p 0 3262510p {vdd}
+ 3272410p {vdd} 3272510p 0 3282410p 0 3282510p {vdd} 3292410p {vdd} 3292510p 0 3302410p 0 3302510p {vdd}
+ 3312410p {vdd} 3312510p 0 3322410p 0 3322510p {vdd} 3332410p {vdd} 3332510p 0 3342410p 0 3342510p {vdd}
+ 3352410p {vdd} 3352510p 0 3362410p 0 3362510p {vdd} 3372410p {vdd} 3372510p 0 3382410p 0 3382510p {vdd}
+ 3392410p {vdd} 3392510p 0 3402410p 0 3402510p {vdd} 3412410p {vdd} 3412510p 0 3422410p 0 3422510p {vdd}
+ 3432410p {vdd} 3432510p 0 3442410p 0 3442510p {vdd} 3452410p {vdd} 3452510p 0)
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

.option method=trap
.control
set num_threads=1
* max step 500 ps (printed step 0.5 ns): the solver's error control takes steps of a few ps on every edge and while
* the ring runs; between events only the st one-shot's RC ramps move, and 500 ps keeps st's timing within about
* 0.1 ns (st_delay). The earlier 200 ps cap with the package's 1 nH took 236 points a cycle at ss, this 118
tran 0.5n 3462n 0 500p
write tdc.raw v(ref) v(div) v(en) v(st) v(rst) v(bph0) v(bph1) v(bph2) v(bph3) v(bph4) v(bph5) v(bph6) v(bc0) v(bc1) v(bc2) v(bc3) v(bc4) v(bc5) v(bh) v(bsign) i(vmeter) v(vddd_t)
.endc
.end
