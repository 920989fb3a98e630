tdc: the TDC (yl_pfd, yl_gro, yl_gcnt) on ref and div at 50 MHz: 16-cycle mean error, torn readings, reset
* ------------------------------------------------------------------------------------------------------------------
* tdc.sp   TDC mean error, torn readings and resets
* ------------------------------------------------------------------------------------------------------------------
* What it runs (the plan is PLAN in benches/tdc_post.py, which writes the sweep's step and the div and rst PWL below
* and checks every measured interval against the schedule): 1 cycle under rst from power-up; twice: 2 pulses of odd
* lengths (0.33 to 1.17 ns) that leave the ring, count and h anywhere, one cycle under rst, 3 readings (one with div
* first); then the sweep: div - ref = 180 ps and 7 more intervals one eighth of the corner's TDC step apart, so 8
* points spread evenly over one step (review R23; the step, sweep_lsb_ps, is the one this bench measures between its
* trim intervals at the corner: 71.1 ps at ss, 56.1 at tt, 43.8 at ff; the deck knows its corner by {vdd}), about
* 4 LSB of offset as in lock, 16 cycles each, in which the held phase moves 4 to 5 states a cycle across every turn
* boundary; then 16 readings at 60 ps and 16 at 460 ps, which trim gain and offset apart from the swept points
* (review R15). 173 reference cycles, 3.46 us; the torn count reads the 160 of the sweep and the trim intervals.
* Sources: ref and div straight at the PFD's pins with 100 ps edges (the reference buffer's and divider's), div
* falling with ref (the PFD acts on rising edges only; the two falls at once cost one burst of small steps, not two),
* rst from the logic through a kit buf_2. Loads: every output on a kit buf_1 (the logic's input cell). Supply: an
* ideal source behind 1 ohm (the package's resistance; its 1 nH is left out: this row is not a supply test, and its
* ringing after every edge cost a third of the run's time points) with the IP's vddd decoupling; the TDC's own
* current through a meter.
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

* ref: 50 MHz, 50 % at 2 ns + 20 ns k, 100 ps edges, at the pin. Not through 50 ohm: into the pin's few fF that was an
* RC under 1 ps, far below any time step, which trap carried as a +-1 mV sawtooth on ref and div through every pulse
vref ref 0 pulse(0 {vdd} 1.95n 100p 100p 9.9n 20n)
* div: one rising edge a cycle at ref + the scheduled interval (tdc_post.py --pwl), falling with ref, at the pin
.param sweep_lsb_ps = {vdd < 1.755 ? 71.1 : (vdd < 1.845 ? 56.1 : (43.8))}
.param sweep_step = {sweep_lsb_ps * 1e-12 / 8}
vdiv div 0 pwl(0 0 2150p 0 2250p {vdd} 11950p {vdd} 12050p 0 22380p 0 22480p {vdd} 31950p {vdd} 32050p 0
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
+ 542130p 0 542230p {vdd} 551950p {vdd} 552050p 0 562130p 0 562230p {vdd} 571950p {vdd} 572050p 0
+ {582130p+1*sweep_step} 0 {582230p+1*sweep_step} {vdd} 591950p {vdd} 592050p 0 {602130p+1*sweep_step} 0
+ {602230p+1*sweep_step} {vdd} 611950p {vdd} 612050p 0 {622130p+1*sweep_step} 0 {622230p+1*sweep_step} {vdd}
+ 631950p {vdd} 632050p 0 {642130p+1*sweep_step} 0 {642230p+1*sweep_step} {vdd} 651950p {vdd} 652050p 0
+ {662130p+1*sweep_step} 0 {662230p+1*sweep_step} {vdd} 671950p {vdd} 672050p 0 {682130p+1*sweep_step} 0
+ {682230p+1*sweep_step} {vdd} 691950p {vdd} 692050p 0 {702130p+1*sweep_step} 0 {702230p+1*sweep_step} {vdd}
+ 711950p {vdd} 712050p 0 {722130p+1*sweep_step} 0 {722230p+1*sweep_step} {vdd} 731950p {vdd} 732050p 0
+ {742130p+1*sweep_step} 0 {742230p+1*sweep_step} {vdd} 751950p {vdd} 752050p 0 {762130p+1*sweep_step} 0
+ {762230p+1*sweep_step} {vdd} 771950p {vdd} 772050p 0 {782130p+1*sweep_step} 0 {782230p+1*sweep_step} {vdd}
+ 791950p {vdd} 792050p 0 {802130p+1*sweep_step} 0 {802230p+1*sweep_step} {vdd} 811950p {vdd} 812050p 0
+ {822130p+1*sweep_step} 0 {822230p+1*sweep_step} {vdd} 831950p {vdd} 832050p 0 {842130p+1*sweep_step} 0
+ {842230p+1*sweep_step} {vdd} 851950p {vdd} 852050p 0 {862130p+1*sweep_step} 0 {862230p+1*sweep_step} {vdd}
+ 871950p {vdd} 872050p 0 {882130p+1*sweep_step} 0 {882230p+1*sweep_step} {vdd} 891950p {vdd} 892050p 0
+ {902130p+2*sweep_step} 0 {902230p+2*sweep_step} {vdd} 911950p {vdd} 912050p 0 {922130p+2*sweep_step} 0
+ {922230p+2*sweep_step} {vdd} 931950p {vdd} 932050p 0 {942130p+2*sweep_step} 0 {942230p+2*sweep_step} {vdd}
+ 951950p {vdd} 952050p 0 {962130p+2*sweep_step} 0 {962230p+2*sweep_step} {vdd} 971950p {vdd} 972050p 0
+ {982130p+2*sweep_step} 0 {982230p+2*sweep_step} {vdd} 991950p {vdd} 992050p 0 {1002130p+2*sweep_step} 0
+ {1002230p+2*sweep_step} {vdd} 1011950p {vdd} 1012050p 0 {1022130p+2*sweep_step} 0
+ {1022230p+2*sweep_step} {vdd} 1031950p {vdd} 1032050p 0 {1042130p+2*sweep_step} 0
+ {1042230p+2*sweep_step} {vdd} 1051950p {vdd} 1052050p 0 {1062130p+2*sweep_step} 0
+ {1062230p+2*sweep_step} {vdd} 1071950p {vdd} 1072050p 0 {1082130p+2*sweep_step} 0
+ {1082230p+2*sweep_step} {vdd} 1091950p {vdd} 1092050p 0 {1102130p+2*sweep_step} 0
+ {1102230p+2*sweep_step} {vdd} 1111950p {vdd} 1112050p 0 {1122130p+2*sweep_step} 0
+ {1122230p+2*sweep_step} {vdd} 1131950p {vdd} 1132050p 0 {1142130p+2*sweep_step} 0
+ {1142230p+2*sweep_step} {vdd} 1151950p {vdd} 1152050p 0 {1162130p+2*sweep_step} 0
+ {1162230p+2*sweep_step} {vdd} 1171950p {vdd} 1172050p 0 {1182130p+2*sweep_step} 0
+ {1182230p+2*sweep_step} {vdd} 1191950p {vdd} 1192050p 0 {1202130p+2*sweep_step} 0
+ {1202230p+2*sweep_step} {vdd} 1211950p {vdd} 1212050p 0 {1222130p+3*sweep_step} 0
+ {1222230p+3*sweep_step} {vdd} 1231950p {vdd} 1232050p 0 {1242130p+3*sweep_step} 0
+ {1242230p+3*sweep_step} {vdd} 1251950p {vdd} 1252050p 0 {1262130p+3*sweep_step} 0
+ {1262230p+3*sweep_step} {vdd} 1271950p {vdd} 1272050p 0 {1282130p+3*sweep_step} 0
+ {1282230p+3*sweep_step} {vdd} 1291950p {vdd} 1292050p 0 {1302130p+3*sweep_step} 0
+ {1302230p+3*sweep_step} {vdd} 1311950p {vdd} 1312050p 0 {1322130p+3*sweep_step} 0
+ {1322230p+3*sweep_step} {vdd} 1331950p {vdd} 1332050p 0 {1342130p+3*sweep_step} 0
+ {1342230p+3*sweep_step} {vdd} 1351950p {vdd} 1352050p 0 {1362130p+3*sweep_step} 0
+ {1362230p+3*sweep_step} {vdd} 1371950p {vdd} 1372050p 0 {1382130p+3*sweep_step} 0
+ {1382230p+3*sweep_step} {vdd} 1391950p {vdd} 1392050p 0 {1402130p+3*sweep_step} 0
+ {1402230p+3*sweep_step} {vdd} 1411950p {vdd} 1412050p 0 {1422130p+3*sweep_step} 0
+ {1422230p+3*sweep_step} {vdd} 1431950p {vdd} 1432050p 0 {1442130p+3*sweep_step} 0
+ {1442230p+3*sweep_step} {vdd} 1451950p {vdd} 1452050p 0 {1462130p+3*sweep_step} 0
+ {1462230p+3*sweep_step} {vdd} 1471950p {vdd} 1472050p 0 {1482130p+3*sweep_step} 0
+ {1482230p+3*sweep_step} {vdd} 1491950p {vdd} 1492050p 0 {1502130p+3*sweep_step} 0
+ {1502230p+3*sweep_step} {vdd} 1511950p {vdd} 1512050p 0 {1522130p+3*sweep_step} 0
+ {1522230p+3*sweep_step} {vdd} 1531950p {vdd} 1532050p 0 {1542130p+4*sweep_step} 0
+ {1542230p+4*sweep_step} {vdd} 1551950p {vdd} 1552050p 0 {1562130p+4*sweep_step} 0
+ {1562230p+4*sweep_step} {vdd} 1571950p {vdd} 1572050p 0 {1582130p+4*sweep_step} 0
+ {1582230p+4*sweep_step} {vdd} 1591950p {vdd} 1592050p 0 {1602130p+4*sweep_step} 0
+ {1602230p+4*sweep_step} {vdd} 1611950p {vdd} 1612050p 0 {1622130p+4*sweep_step} 0
+ {1622230p+4*sweep_step} {vdd} 1631950p {vdd} 1632050p 0 {1642130p+4*sweep_step} 0
+ {1642230p+4*sweep_step} {vdd} 1651950p {vdd} 1652050p 0 {1662130p+4*sweep_step} 0
+ {1662230p+4*sweep_step} {vdd} 1671950p {vdd} 1672050p 0 {1682130p+4*sweep_step} 0
+ {1682230p+4*sweep_step} {vdd} 1691950p {vdd} 1692050p 0 {1702130p+4*sweep_step} 0
+ {1702230p+4*sweep_step} {vdd} 1711950p {vdd} 1712050p 0 {1722130p+4*sweep_step} 0
+ {1722230p+4*sweep_step} {vdd} 1731950p {vdd} 1732050p 0 {1742130p+4*sweep_step} 0
+ {1742230p+4*sweep_step} {vdd} 1751950p {vdd} 1752050p 0 {1762130p+4*sweep_step} 0
+ {1762230p+4*sweep_step} {vdd} 1771950p {vdd} 1772050p 0 {1782130p+4*sweep_step} 0
+ {1782230p+4*sweep_step} {vdd} 1791950p {vdd} 1792050p 0 {1802130p+4*sweep_step} 0
+ {1802230p+4*sweep_step} {vdd} 1811950p {vdd} 1812050p 0 {1822130p+4*sweep_step} 0
+ {1822230p+4*sweep_step} {vdd} 1831950p {vdd} 1832050p 0 {1842130p+4*sweep_step} 0
+ {1842230p+4*sweep_step} {vdd} 1851950p {vdd} 1852050p 0 {1862130p+5*sweep_step} 0
+ {1862230p+5*sweep_step} {vdd} 1871950p {vdd} 1872050p 0 {1882130p+5*sweep_step} 0
+ {1882230p+5*sweep_step} {vdd} 1891950p {vdd} 1892050p 0 {1902130p+5*sweep_step} 0
+ {1902230p+5*sweep_step} {vdd} 1911950p {vdd} 1912050p 0 {1922130p+5*sweep_step} 0
+ {1922230p+5*sweep_step} {vdd} 1931950p {vdd} 1932050p 0 {1942130p+5*sweep_step} 0
+ {1942230p+5*sweep_step} {vdd} 1951950p {vdd} 1952050p 0 {1962130p+5*sweep_step} 0
+ {1962230p+5*sweep_step} {vdd} 1971950p {vdd} 1972050p 0 {1982130p+5*sweep_step} 0
+ {1982230p+5*sweep_step} {vdd} 1991950p {vdd} 1992050p 0 {2002130p+5*sweep_step} 0
+ {2002230p+5*sweep_step} {vdd} 2011950p {vdd} 2012050p 0 {2022130p+5*sweep_step} 0
+ {2022230p+5*sweep_step} {vdd} 2031950p {vdd} 2032050p 0 {2042130p+5*sweep_step} 0
+ {2042230p+5*sweep_step} {vdd} 2051950p {vdd} 2052050p 0 {2062130p+5*sweep_step} 0
+ {2062230p+5*sweep_step} {vdd} 2071950p {vdd} 2072050p 0 {2082130p+5*sweep_step} 0
+ {2082230p+5*sweep_step} {vdd} 2091950p {vdd} 2092050p 0 {2102130p+5*sweep_step} 0
+ {2102230p+5*sweep_step} {vdd} 2111950p {vdd} 2112050p 0 {2122130p+5*sweep_step} 0
+ {2122230p+5*sweep_step} {vdd} 2131950p {vdd} 2132050p 0 {2142130p+5*sweep_step} 0
+ {2142230p+5*sweep_step} {vdd} 2151950p {vdd} 2152050p 0 {2162130p+5*sweep_step} 0
+ {2162230p+5*sweep_step} {vdd} 2171950p {vdd} 2172050p 0 {2182130p+6*sweep_step} 0
+ {2182230p+6*sweep_step} {vdd} 2191950p {vdd} 2192050p 0 {2202130p+6*sweep_step} 0
+ {2202230p+6*sweep_step} {vdd} 2211950p {vdd} 2212050p 0 {2222130p+6*sweep_step} 0
+ {2222230p+6*sweep_step} {vdd} 2231950p {vdd} 2232050p 0 {2242130p+6*sweep_step} 0
+ {2242230p+6*sweep_step} {vdd} 2251950p {vdd} 2252050p 0 {2262130p+6*sweep_step} 0
+ {2262230p+6*sweep_step} {vdd} 2271950p {vdd} 2272050p 0 {2282130p+6*sweep_step} 0
+ {2282230p+6*sweep_step} {vdd} 2291950p {vdd} 2292050p 0 {2302130p+6*sweep_step} 0
+ {2302230p+6*sweep_step} {vdd} 2311950p {vdd} 2312050p 0 {2322130p+6*sweep_step} 0
+ {2322230p+6*sweep_step} {vdd} 2331950p {vdd} 2332050p 0 {2342130p+6*sweep_step} 0
+ {2342230p+6*sweep_step} {vdd} 2351950p {vdd} 2352050p 0 {2362130p+6*sweep_step} 0
+ {2362230p+6*sweep_step} {vdd} 2371950p {vdd} 2372050p 0 {2382130p+6*sweep_step} 0
+ {2382230p+6*sweep_step} {vdd} 2391950p {vdd} 2392050p 0 {2402130p+6*sweep_step} 0
+ {2402230p+6*sweep_step} {vdd} 2411950p {vdd} 2412050p 0 {2422130p+6*sweep_step} 0
+ {2422230p+6*sweep_step} {vdd} 2431950p {vdd} 2432050p 0 {2442130p+6*sweep_step} 0
+ {2442230p+6*sweep_step} {vdd} 2451950p {vdd} 2452050p 0 {2462130p+6*sweep_step} 0
+ {2462230p+6*sweep_step} {vdd} 2471950p {vdd} 2472050p 0 {2482130p+6*sweep_step} 0
+ {2482230p+6*sweep_step} {vdd} 2491950p {vdd} 2492050p 0 {2502130p+7*sweep_step} 0
+ {2502230p+7*sweep_step} {vdd} 2511950p {vdd} 2512050p 0 {2522130p+7*sweep_step} 0
+ {2522230p+7*sweep_step} {vdd} 2531950p {vdd} 2532050p 0 {2542130p+7*sweep_step} 0
+ {2542230p+7*sweep_step} {vdd} 2551950p {vdd} 2552050p 0 {2562130p+7*sweep_step} 0
+ {2562230p+7*sweep_step} {vdd} 2571950p {vdd} 2572050p 0 {2582130p+7*sweep_step} 0
+ {2582230p+7*sweep_step} {vdd} 2591950p {vdd} 2592050p 0 {2602130p+7*sweep_step} 0
+ {2602230p+7*sweep_step} {vdd} 2611950p {vdd} 2612050p 0 {2622130p+7*sweep_step} 0
+ {2622230p+7*sweep_step} {vdd} 2631950p {vdd} 2632050p 0 {2642130p+7*sweep_step} 0
+ {2642230p+7*sweep_step} {vdd} 2651950p {vdd} 2652050p 0 {2662130p+7*sweep_step} 0
+ {2662230p+7*sweep_step} {vdd} 2671950p {vdd} 2672050p 0 {2682130p+7*sweep_step} 0
+ {2682230p+7*sweep_step} {vdd} 2691950p {vdd} 2692050p 0 {2702130p+7*sweep_step} 0
+ {2702230p+7*sweep_step} {vdd} 2711950p {vdd} 2712050p 0 {2722130p+7*sweep_step} 0
+ {2722230p+7*sweep_step} {vdd} 2731950p {vdd} 2732050p 0 {2742130p+7*sweep_step} 0
+ {2742230p+7*sweep_step} {vdd} 2751950p {vdd} 2752050p 0 {2762130p+7*sweep_step} 0
+ {2762230p+7*sweep_step} {vdd} 2771950p {vdd} 2772050p 0 {2782130p+7*sweep_step} 0
+ {2782230p+7*sweep_step} {vdd} 2791950p {vdd} 2792050p 0 {2802130p+7*sweep_step} 0
+ {2802230p+7*sweep_step} {vdd} 2811950p {vdd} 2812050p 0 2822010p 0 2822110p {vdd} 2831950p {vdd} 2832050p 0
+ 2842010p 0 2842110p {vdd} 2851950p {vdd} 2852050p 0 2862010p 0 2862110p {vdd} 2871950p {vdd} 2872050p 0
+ 2882010p 0 2882110p {vdd} 2891950p {vdd} 2892050p 0 2902010p 0 2902110p {vdd} 2911950p {vdd} 2912050p 0
+ 2922010p 0 2922110p {vdd} 2931950p {vdd} 2932050p 0 2942010p 0 2942110p {vdd} 2951950p {vdd} 2952050p 0
+ 2962010p 0 2962110p {vdd} 2971950p {vdd} 2972050p 0 2982010p 0 2982110p {vdd} 2991950p {vdd} 2992050p 0
+ 3002010p 0 3002110p {vdd} 3011950p {vdd} 3012050p 0 3022010p 0 3022110p {vdd} 3031950p {vdd} 3032050p 0
+ 3042010p 0 3042110p {vdd} 3051950p {vdd} 3052050p 0 3062010p 0 3062110p {vdd} 3071950p {vdd} 3072050p 0
+ 3082010p 0 3082110p {vdd} 3091950p {vdd} 3092050p 0 3102010p 0 3102110p {vdd} 3111950p {vdd} 3112050p 0
+ 3122010p 0 3122110p {vdd} 3131950p {vdd} 3132050p 0 3142410p 0 3142510p {vdd} 3151950p {vdd} 3152050p 0
+ 3162410p 0 3162510p {vdd} 3171950p {vdd} 3172050p 0 3182410p 0 3182510p {vdd} 3191950p {vdd} 3192050p 0
+ 3202410p 0 3202510p {vdd} 3211950p {vdd} 3212050p 0 3222410p 0 3222510p {vdd} 3231950p {vdd} 3232050p 0
+ 3242410p 0 3242510p {vdd} 3251950p {vdd} 3252050p 0 3262410p 0 3262510p {vdd} 3271950p {vdd} 3272050p 0
+ 3282410p 0 3282510p {vdd} 3291950p {vdd} 3292050p 0 3302410p 0 3302510p {vdd} 3311950p {vdd} 3312050p 0
+ 3322410p 0 3322510p {vdd} 3331950p {vdd} 3332050p 0 3342410p 0 3342510p {vdd} 3351950p {vdd} 3352050p 0
+ 3362410p 0 3362510p {vdd} 3371950p {vdd} 3372050p 0 3382410p 0 3382510p {vdd} 3391950p {vdd} 3392050p 0
+ 3402410p 0 3402510p {vdd} 3411950p {vdd} 3412050p 0 3422410p 0 3422510p {vdd} 3431950p {vdd} 3432050p 0
+ 3442410p 0 3442510p {vdd} 3451950p {vdd} 3452050p 0)
* rst: from the logic, changing on its clock (10 ns after ref), 100 ps edges into a kit buf_2 on vddd
vrst brst 0 pwl(0 {vdd} 11950p {vdd} 12050p 0 51950p 0 52050p {vdd} 71950p {vdd} 72050p 0 171950p 0
+ 172050p {vdd} 191950p {vdd} 192050p 0)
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
* wire load of the rst net at the TDC's pin
crst rst 0 3f

* bypass: a device whose terminal voltages moved less than the tolerances since its last evaluation keeps it (SPICE's
* bypass, off by default in ngspice); most of the 390 MOSFETs sit still most of a cycle. The same readings as without
* it (ss, 173-cycle schedule; st within 7 ps), 16 % less load time.
* trtol = 0.3, not ngspice's default 7 nor 1: at 7 en ended 9 ps late and the ring advanced 2 to 3 % fewer states,
* unevenly over the sweep; at 1 the ring at ff could stop with n0 frozen at 0.96 to 1.05 V, inside the Schmitt band,
* and the count's bit 0 toggle 2.5 ns later while st was open (a torn reading at ff in one schedule, none in another),
* where at 0.3 and 0.1 n0 ends at the rail and the count settles in 2.3 ns. The row's figure rises as the step
* tightens (ss 6.19 / 7.85 ps at 1 / 0.3; ff 2.92 / 3.27 / 3.98 at 1 / 0.3 / 0.1): the sweep's error is read at 0.3
* klu: KLU, not ngspice's default here (Sparse 1.3): 2,400 equations factor in under half the time (ss: 0.34 for
* 0.72 ms an iteration). vntol = 0.1 mV, not 1 uV: bypass keeps a device when each terminal voltage moved less than
* reltol x |v| + vntol, and near 0 V (sources, and the three body nodes that the kit's rbodymod gives each MOSFET)
* 1 uV held few back (0.1 mV cut the load time an iteration by 15 to 40 % in two pairs of 300 ns runs at ss); 0.1 mV
* is under a thousandth of any swing here. With both and the sources at the pins a run at ss and trtol 1 took 452
* CPU-s where the old deck took 740, side by side (175,782 Newton iterations, 188,015 before); at trtol 0.3, 733.
* Against trtol 0.1 over the first 300 ns at ss, n0's edges read 9.5 / 11.1 ps rms late (rising / falling), en's
* 0.5 / 1.9 ps and st's 2.5 ps at trtol 1, where the old settings read 10.1 / 11.5, 1.1 / 2.5 and 2.9 ps
.option method=trap bypass=1 trtol=0.3 klu vntol=1e-4
.control
set num_threads=1
* max step 500 ps (printed step 0.5 ns): the solver's error control takes steps of a few ps on every edge and while
* the ring runs; between events only the st one-shot's RC ramps move, and 500 ps keeps st's timing within about
* 0.1 ns (st_delay; 1 ns widened its spread by 0.3 ns). About 220 points a cycle at ss, 250 at ff
* keep only what tdc.raw holds
save v(ref) v(div) v(en) v(st) v(bph0) v(bph1) v(bph2) v(bph3) v(bph4) v(bph5) v(bph6) v(bc0) v(bc1) v(bc2)
save v(bc3) v(bc4) v(bc5) v(bh) v(bsign) i(vmeter) v(vddd_t)
tran 0.5n 3462n 0 500p
write tdc.raw v(ref) v(div) v(en) v(st) v(bph0) v(bph1) v(bph2) v(bph3) v(bph4) v(bph5) v(bph6) v(bc0) v(bc1) v(bc2) v(bc3) v(bc4) v(bc5) v(bh) v(bsign) i(vmeter) v(vddd_t)
.endc
.end
