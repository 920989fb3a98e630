restart: the gated ring and its counter restarted from points all over the turn, one en pulse a cycle
* ------------------------------------------------------------------------------------------------------------------
* restart.sp   gated ring and counter: restarts across every state
* ------------------------------------------------------------------------------------------------------------------
* The schedule is in benches/restart_post.py, which writes the sources below and reads restart.raw after the run
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---- supply: ideal source behind the package's 1 ohm, with the IP's vddd decoupling --------------------------------
vsup vs 0 {vdd}
rsup vs vddd 1
xdec vddd 0 yl_decap

* ---- sources: en, st and rst as yl_pfd and the logic give them, each through a kit buf_2 ---------------------------
.param lsb = {vdd < 1.755 ? 72.7p : (vdd < 1.845 ? 56.1p : (43.5p))}
ven sen 0 pwl(0 0 5970p 0 6030p {vdd} {6000p+5.8333*lsb-30p} {vdd} {6000p+5.8333*lsb+30p} 0 25970p 0
+ 26030p {vdd} {26000p+8.7426*lsb-30p} {vdd} {26000p+8.7426*lsb+30p} 0 45970p 0 46030p {vdd}
+ {46000p+9.9853*lsb-30p} {vdd} {46000p+9.9853*lsb+30p} 0 71970p 0 72030p {vdd} {72000p+6.5000*lsb-30p} {vdd}
+ {72000p+6.5000*lsb+30p} 0 91970p 0 92030p {vdd} {92000p+8.2279*lsb-30p} {vdd} {92000p+8.2279*lsb+30p} 0
+ 111970p 0 112030p {vdd} {112000p+9.4706*lsb-30p} {vdd} {112000p+9.4706*lsb+30p} 0 137970p 0 138030p {vdd}
+ {138000p+7.1667*lsb-30p} {vdd} {138000p+7.1667*lsb+30p} 0 157970p 0 158030p {vdd}
+ {158000p+7.7132*lsb-30p} {vdd} {158000p+7.7132*lsb+30p} 0 177970p 0 178030p {vdd}
+ {178000p+8.9558*lsb-30p} {vdd} {178000p+8.9558*lsb+30p} 0 203970p 0 204030p {vdd}
+ {204000p+7.8333*lsb-30p} {vdd} {204000p+7.8333*lsb+30p} 0 223970p 0 224030p {vdd}
+ {224000p+10.1985*lsb-30p} {vdd} {224000p+10.1985*lsb+30p} 0 243970p 0 244030p {vdd}
+ {244000p+8.4411*lsb-30p} {vdd} {244000p+8.4411*lsb+30p} 0 269970p 0 270030p {vdd}
+ {270000p+8.5000*lsb-30p} {vdd} {270000p+8.5000*lsb+30p} 0 289970p 0 290030p {vdd}
+ {290000p+9.6838*lsb-30p} {vdd} {290000p+9.6838*lsb+30p} 0 309970p 0 310030p {vdd}
+ {310000p+7.9264*lsb-30p} {vdd} {310000p+7.9264*lsb+30p} 0 335970p 0 336030p {vdd}
+ {336000p+9.1667*lsb-30p} {vdd} {336000p+9.1667*lsb+30p} 0 355970p 0 356030p {vdd}
+ {356000p+9.1690*lsb-30p} {vdd} {356000p+9.1690*lsb+30p} 0 375970p 0 376030p {vdd}
+ {376000p+10.4117*lsb-30p} {vdd} {376000p+10.4117*lsb+30p} 0 401970p 0 402030p {vdd}
+ {402000p+9.8333*lsb-30p} {vdd} {402000p+9.8333*lsb+30p} 0 421970p 0 422030p {vdd}
+ {422000p+8.6543*lsb-30p} {vdd} {422000p+8.6543*lsb+30p} 0 441970p 0 442030p {vdd}
+ {442000p+9.8970*lsb-30p} {vdd} {442000p+9.8970*lsb+30p} 0 467970p 0 468030p {vdd}
+ {468000p+10.5000*lsb-30p} {vdd} {468000p+10.5000*lsb+30p} 0 487970p 0 488030p {vdd}
+ {488000p+8.1396*lsb-30p} {vdd} {488000p+8.1396*lsb+30p} 0 507970p 0 508030p {vdd}
+ {508000p+9.3823*lsb-30p} {vdd} {508000p+9.3823*lsb+30p} 0 533970p 0 534030p {vdd}
+ {534000p+11.1667*lsb-30p} {vdd} {534000p+11.1667*lsb+30p} 0 553970p 0 554030p {vdd}
+ {554000p+7.6249*lsb-30p} {vdd} {554000p+7.6249*lsb+30p} 0 573970p 0 574030p {vdd}
+ {574000p+8.8675*lsb-30p} {vdd} {574000p+8.8675*lsb+30p} 0 599970p 0 600030p {vdd}
+ {600000p+11.8333*lsb-30p} {vdd} {600000p+11.8333*lsb+30p} 0 619970p 0 620030p {vdd}
+ {620000p+10.1102*lsb-30p} {vdd} {620000p+10.1102*lsb+30p} 0 639970p 0 640030p {vdd}
+ {640000p+8.3528*lsb-30p} {vdd} {640000p+8.3528*lsb+30p} 0 665970p 0 666030p {vdd}
+ {666000p+12.5000*lsb-30p} {vdd} {666000p+12.5000*lsb+30p} 0 685970p 0 686030p {vdd}
+ {686000p+9.5955*lsb-30p} {vdd} {686000p+9.5955*lsb+30p} 0 705970p 0 706030p {vdd}
+ {706000p+7.8381*lsb-30p} {vdd} {706000p+7.8381*lsb+30p} 0 731970p 0 732030p {vdd}
+ {732000p+13.1667*lsb-30p} {vdd} {732000p+13.1667*lsb+30p} 0 751970p 0 752030p {vdd}
+ {752000p+9.0807*lsb-30p} {vdd} {752000p+9.0807*lsb+30p} 0 771970p 0 772030p {vdd}
+ {772000p+10.3234*lsb-30p} {vdd} {772000p+10.3234*lsb+30p} 0 797970p 0 798030p {vdd}
+ {798000p+13.8333*lsb-30p} {vdd} {798000p+13.8333*lsb+30p} 0 817970p 0 818030p {vdd}
+ {818000p+8.5660*lsb-30p} {vdd} {818000p+8.5660*lsb+30p} 0 837970p 0 838030p {vdd}
+ {838000p+9.8087*lsb-30p} {vdd} {838000p+9.8087*lsb+30p} 0 863970p 0 864030p {vdd}
+ {864000p+14.5000*lsb-30p} {vdd} {864000p+14.5000*lsb+30p} 0 883970p 0 884030p {vdd}
+ {884000p+8.0513*lsb-30p} {vdd} {884000p+8.0513*lsb+30p} 0 903970p 0 904030p {vdd}
+ {904000p+9.2939*lsb-30p} {vdd} {904000p+9.2939*lsb+30p} 0 929970p 0 930030p {vdd}
+ {930000p+15.1667*lsb-30p} {vdd} {930000p+15.1667*lsb+30p} 0 949970p 0 950030p {vdd}
+ {950000p+7.5366*lsb-30p} {vdd} {950000p+7.5366*lsb+30p} 0 969970p 0 970030p {vdd}
+ {970000p+8.7792*lsb-30p} {vdd} {970000p+8.7792*lsb+30p} 0 995970p 0 996030p {vdd}
+ {996000p+15.8333*lsb-30p} {vdd} {996000p+15.8333*lsb+30p} 0 1015970p 0 1016030p {vdd}
+ {1016000p+10.0219*lsb-30p} {vdd} {1016000p+10.0219*lsb+30p} 0 1035970p 0 1036030p {vdd}
+ {1036000p+8.2645*lsb-30p} {vdd} {1036000p+8.2645*lsb+30p} 0 1061970p 0 1062030p {vdd}
+ {1062000p+16.5000*lsb-30p} {vdd} {1062000p+16.5000*lsb+30p} 0 1081970p 0 1082030p {vdd}
+ {1082000p+9.5071*lsb-30p} {vdd} {1082000p+9.5071*lsb+30p} 0 1101970p 0 1102030p {vdd}
+ {1102000p+7.7498*lsb-30p} {vdd} {1102000p+7.7498*lsb+30p} 0 1127970p 0 1128030p {vdd}
+ {1128000p+17.1667*lsb-30p} {vdd} {1128000p+17.1667*lsb+30p} 0 1147970p 0 1148030p {vdd}
+ {1148000p+8.9924*lsb-30p} {vdd} {1148000p+8.9924*lsb+30p} 0 1167970p 0 1168030p {vdd}
+ {1168000p+10.2351*lsb-30p} {vdd} {1168000p+10.2351*lsb+30p} 0 1193970p 0 1194030p {vdd}
+ {1194000p+17.8333*lsb-30p} {vdd} {1194000p+17.8333*lsb+30p} 0 1213970p 0 1214030p {vdd}
+ {1214000p+8.4777*lsb-30p} {vdd} {1214000p+8.4777*lsb+30p} 0 1233970p 0 1234030p {vdd}
+ {1234000p+9.7203*lsb-30p} {vdd} {1234000p+9.7203*lsb+30p} 0 1259970p 0 1260030p {vdd}
+ {1260000p+18.5000*lsb-30p} {vdd} {1260000p+18.5000*lsb+30p} 0 1279970p 0 1280030p {vdd}
+ {1280000p+7.9630*lsb-30p} {vdd} {1280000p+7.9630*lsb+30p} 0 1299970p 0 1300030p {vdd}
+ {1300000p+9.2056*lsb-30p} {vdd} {1300000p+9.2056*lsb+30p} 0 1325970p 0 1326030p {vdd}
+ {1326000p+19.1667*lsb-30p} {vdd} {1326000p+19.1667*lsb+30p} 0 1345970p 0 1346030p {vdd}
+ {1346000p+10.4483*lsb-30p} {vdd} {1346000p+10.4483*lsb+30p} 0 1365970p 0 1366030p {vdd}
+ {1366000p+8.6909*lsb-30p} {vdd} {1366000p+8.6909*lsb+30p} 0 1391970p 0 1392030p {vdd}
+ {1392000p+19.8333*lsb-30p} {vdd} {1392000p+19.8333*lsb+30p} 0 1411970p 0 1412030p {vdd}
+ {1412000p+9.9335*lsb-30p} {vdd} {1412000p+9.9335*lsb+30p} 0 1431970p 0 1432030p {vdd}
+ {1432000p+8.1762*lsb-30p} {vdd} {1432000p+8.1762*lsb+30p} 0 1457970p 0 1458030p {vdd}
+ {1458000p+20.5000*lsb-30p} {vdd} {1458000p+20.5000*lsb+30p} 0 1477970p 0 1478030p {vdd}
+ {1478000p+9.4188*lsb-30p} {vdd} {1478000p+9.4188*lsb+30p} 0 1497970p 0 1498030p {vdd}
+ {1498000p+7.6615*lsb-30p} {vdd} {1498000p+7.6615*lsb+30p} 0 1523970p 0 1524030p {vdd}
+ {1524000p+21.1667*lsb-30p} {vdd} {1524000p+21.1667*lsb+30p} 0 1543970p 0 1544030p {vdd}
+ {1544000p+8.9041*lsb-30p} {vdd} {1544000p+8.9041*lsb+30p} 0 1563970p 0 1564030p {vdd}
+ {1564000p+10.1468*lsb-30p} {vdd} {1564000p+10.1468*lsb+30p} 0)
vst sst 0 pwl(0 0 {6000p+5.8333*lsb+2500p-30p} 0 {6000p+5.8333*lsb+2500p+30p} {vdd}
+ {6000p+5.8333*lsb+2500p+1470p} {vdd} {6000p+5.8333*lsb+2500p+1530p} 0 {26000p+8.7426*lsb+2500p-30p} 0
+ {26000p+8.7426*lsb+2500p+30p} {vdd} {26000p+8.7426*lsb+2500p+1470p} {vdd} {26000p+8.7426*lsb+2500p+1530p} 0
+ {46000p+9.9853*lsb+2500p-30p} 0 {46000p+9.9853*lsb+2500p+30p} {vdd} {46000p+9.9853*lsb+2500p+1470p} {vdd}
+ {46000p+9.9853*lsb+2500p+1530p} 0 {72000p+6.5000*lsb+2500p-30p} 0 {72000p+6.5000*lsb+2500p+30p} {vdd}
+ {72000p+6.5000*lsb+2500p+1470p} {vdd} {72000p+6.5000*lsb+2500p+1530p} 0 {92000p+8.2279*lsb+2500p-30p} 0
+ {92000p+8.2279*lsb+2500p+30p} {vdd} {92000p+8.2279*lsb+2500p+1470p} {vdd} {92000p+8.2279*lsb+2500p+1530p} 0
+ {112000p+9.4706*lsb+2500p-30p} 0 {112000p+9.4706*lsb+2500p+30p} {vdd} {112000p+9.4706*lsb+2500p+1470p} {vdd}
+ {112000p+9.4706*lsb+2500p+1530p} 0 {138000p+7.1667*lsb+2500p-30p} 0 {138000p+7.1667*lsb+2500p+30p} {vdd}
+ {138000p+7.1667*lsb+2500p+1470p} {vdd} {138000p+7.1667*lsb+2500p+1530p} 0 {158000p+7.7132*lsb+2500p-30p} 0
+ {158000p+7.7132*lsb+2500p+30p} {vdd} {158000p+7.7132*lsb+2500p+1470p} {vdd}
+ {158000p+7.7132*lsb+2500p+1530p} 0 {178000p+8.9558*lsb+2500p-30p} 0 {178000p+8.9558*lsb+2500p+30p} {vdd}
+ {178000p+8.9558*lsb+2500p+1470p} {vdd} {178000p+8.9558*lsb+2500p+1530p} 0 {204000p+7.8333*lsb+2500p-30p} 0
+ {204000p+7.8333*lsb+2500p+30p} {vdd} {204000p+7.8333*lsb+2500p+1470p} {vdd}
+ {204000p+7.8333*lsb+2500p+1530p} 0 {224000p+10.1985*lsb+2500p-30p} 0 {224000p+10.1985*lsb+2500p+30p} {vdd}
+ {224000p+10.1985*lsb+2500p+1470p} {vdd} {224000p+10.1985*lsb+2500p+1530p} 0 {244000p+8.4411*lsb+2500p-30p} 0
+ {244000p+8.4411*lsb+2500p+30p} {vdd} {244000p+8.4411*lsb+2500p+1470p} {vdd}
+ {244000p+8.4411*lsb+2500p+1530p} 0 {270000p+8.5000*lsb+2500p-30p} 0 {270000p+8.5000*lsb+2500p+30p} {vdd}
+ {270000p+8.5000*lsb+2500p+1470p} {vdd} {270000p+8.5000*lsb+2500p+1530p} 0 {290000p+9.6838*lsb+2500p-30p} 0
+ {290000p+9.6838*lsb+2500p+30p} {vdd} {290000p+9.6838*lsb+2500p+1470p} {vdd}
+ {290000p+9.6838*lsb+2500p+1530p} 0 {310000p+7.9264*lsb+2500p-30p} 0 {310000p+7.9264*lsb+2500p+30p} {vdd}
+ {310000p+7.9264*lsb+2500p+1470p} {vdd} {310000p+7.9264*lsb+2500p+1530p} 0 {336000p+9.1667*lsb+2500p-30p} 0
+ {336000p+9.1667*lsb+2500p+30p} {vdd} {336000p+9.1667*lsb+2500p+1470p} {vdd}
+ {336000p+9.1667*lsb+2500p+1530p} 0 {356000p+9.1690*lsb+2500p-30p} 0 {356000p+9.1690*lsb+2500p+30p} {vdd}
+ {356000p+9.1690*lsb+2500p+1470p} {vdd} {356000p+9.1690*lsb+2500p+1530p} 0 {376000p+10.4117*lsb+2500p-30p} 0
+ {376000p+10.4117*lsb+2500p+30p} {vdd} {376000p+10.4117*lsb+2500p+1470p} {vdd}
+ {376000p+10.4117*lsb+2500p+1530p} 0 {402000p+9.8333*lsb+2500p-30p} 0 {402000p+9.8333*lsb+2500p+30p} {vdd}
+ {402000p+9.8333*lsb+2500p+1470p} {vdd} {402000p+9.8333*lsb+2500p+1530p} 0 {422000p+8.6543*lsb+2500p-30p} 0
+ {422000p+8.6543*lsb+2500p+30p} {vdd} {422000p+8.6543*lsb+2500p+1470p} {vdd}
+ {422000p+8.6543*lsb+2500p+1530p} 0 {442000p+9.8970*lsb+2500p-30p} 0 {442000p+9.8970*lsb+2500p+30p} {vdd}
+ {442000p+9.8970*lsb+2500p+1470p} {vdd} {442000p+9.8970*lsb+2500p+1530p} 0 {468000p+10.5000*lsb+2500p-30p} 0
+ {468000p+10.5000*lsb+2500p+30p} {vdd} {468000p+10.5000*lsb+2500p+1470p} {vdd}
+ {468000p+10.5000*lsb+2500p+1530p} 0 {488000p+8.1396*lsb+2500p-30p} 0 {488000p+8.1396*lsb+2500p+30p} {vdd}
+ {488000p+8.1396*lsb+2500p+1470p} {vdd} {488000p+8.1396*lsb+2500p+1530p} 0 {508000p+9.3823*lsb+2500p-30p} 0
+ {508000p+9.3823*lsb+2500p+30p} {vdd} {508000p+9.3823*lsb+2500p+1470p} {vdd}
+ {508000p+9.3823*lsb+2500p+1530p} 0 {534000p+11.1667*lsb+2500p-30p} 0 {534000p+11.1667*lsb+2500p+30p} {vdd}
+ {534000p+11.1667*lsb+2500p+1470p} {vdd} {534000p+11.1667*lsb+2500p+1530p} 0 {554000p+7.6249*lsb+2500p-30p} 0
+ {554000p+7.6249*lsb+2500p+30p} {vdd} {554000p+7.6249*lsb+2500p+1470p} {vdd}
+ {554000p+7.6249*lsb+2500p+1530p} 0 {574000p+8.8675*lsb+2500p-30p} 0 {574000p+8.8675*lsb+2500p+30p} {vdd}
+ {574000p+8.8675*lsb+2500p+1470p} {vdd} {574000p+8.8675*lsb+2500p+1530p} 0 {600000p+11.8333*lsb+2500p-30p} 0
+ {600000p+11.8333*lsb+2500p+30p} {vdd} {600000p+11.8333*lsb+2500p+1470p} {vdd}
+ {600000p+11.8333*lsb+2500p+1530p} 0 {620000p+10.1102*lsb+2500p-30p} 0 {620000p+10.1102*lsb+2500p+30p} {vdd}
+ {620000p+10.1102*lsb+2500p+1470p} {vdd} {620000p+10.1102*lsb+2500p+1530p} 0 {640000p+8.3528*lsb+2500p-30p} 0
+ {640000p+8.3528*lsb+2500p+30p} {vdd} {640000p+8.3528*lsb+2500p+1470p} {vdd}
+ {640000p+8.3528*lsb+2500p+1530p} 0 {666000p+12.5000*lsb+2500p-30p} 0 {666000p+12.5000*lsb+2500p+30p} {vdd}
+ {666000p+12.5000*lsb+2500p+1470p} {vdd} {666000p+12.5000*lsb+2500p+1530p} 0 {686000p+9.5955*lsb+2500p-30p} 0
+ {686000p+9.5955*lsb+2500p+30p} {vdd} {686000p+9.5955*lsb+2500p+1470p} {vdd}
+ {686000p+9.5955*lsb+2500p+1530p} 0 {706000p+7.8381*lsb+2500p-30p} 0 {706000p+7.8381*lsb+2500p+30p} {vdd}
+ {706000p+7.8381*lsb+2500p+1470p} {vdd} {706000p+7.8381*lsb+2500p+1530p} 0 {732000p+13.1667*lsb+2500p-30p} 0
+ {732000p+13.1667*lsb+2500p+30p} {vdd} {732000p+13.1667*lsb+2500p+1470p} {vdd}
+ {732000p+13.1667*lsb+2500p+1530p} 0 {752000p+9.0807*lsb+2500p-30p} 0 {752000p+9.0807*lsb+2500p+30p} {vdd}
+ {752000p+9.0807*lsb+2500p+1470p} {vdd} {752000p+9.0807*lsb+2500p+1530p} 0 {772000p+10.3234*lsb+2500p-30p} 0
+ {772000p+10.3234*lsb+2500p+30p} {vdd} {772000p+10.3234*lsb+2500p+1470p} {vdd}
+ {772000p+10.3234*lsb+2500p+1530p} 0 {798000p+13.8333*lsb+2500p-30p} 0 {798000p+13.8333*lsb+2500p+30p} {vdd}
+ {798000p+13.8333*lsb+2500p+1470p} {vdd} {798000p+13.8333*lsb+2500p+1530p} 0 {818000p+8.5660*lsb+2500p-30p} 0
+ {818000p+8.5660*lsb+2500p+30p} {vdd} {818000p+8.5660*lsb+2500p+1470p} {vdd}
+ {818000p+8.5660*lsb+2500p+1530p} 0 {838000p+9.8087*lsb+2500p-30p} 0 {838000p+9.8087*lsb+2500p+30p} {vdd}
+ {838000p+9.8087*lsb+2500p+1470p} {vdd} {838000p+9.8087*lsb+2500p+1530p} 0 {864000p+14.5000*lsb+2500p-30p} 0
+ {864000p+14.5000*lsb+2500p+30p} {vdd} {864000p+14.5000*lsb+2500p+1470p} {vdd}
+ {864000p+14.5000*lsb+2500p+1530p} 0 {884000p+8.0513*lsb+2500p-30p} 0 {884000p+8.0513*lsb+2500p+30p} {vdd}
+ {884000p+8.0513*lsb+2500p+1470p} {vdd} {884000p+8.0513*lsb+2500p+1530p} 0 {904000p+9.2939*lsb+2500p-30p} 0
+ {904000p+9.2939*lsb+2500p+30p} {vdd} {904000p+9.2939*lsb+2500p+1470p} {vdd}
+ {904000p+9.2939*lsb+2500p+1530p} 0 {930000p+15.1667*lsb+2500p-30p} 0 {930000p+15.1667*lsb+2500p+30p} {vdd}
+ {930000p+15.1667*lsb+2500p+1470p} {vdd} {930000p+15.1667*lsb+2500p+1530p} 0 {950000p+7.5366*lsb+2500p-30p} 0
+ {950000p+7.5366*lsb+2500p+30p} {vdd} {950000p+7.5366*lsb+2500p+1470p} {vdd}
+ {950000p+7.5366*lsb+2500p+1530p} 0 {970000p+8.7792*lsb+2500p-30p} 0 {970000p+8.7792*lsb+2500p+30p} {vdd}
+ {970000p+8.7792*lsb+2500p+1470p} {vdd} {970000p+8.7792*lsb+2500p+1530p} 0 {996000p+15.8333*lsb+2500p-30p} 0
+ {996000p+15.8333*lsb+2500p+30p} {vdd} {996000p+15.8333*lsb+2500p+1470p} {vdd}
+ {996000p+15.8333*lsb+2500p+1530p} 0 {1016000p+10.0219*lsb+2500p-30p} 0 {1016000p+10.0219*lsb+2500p+30p} {vdd}
+ {1016000p+10.0219*lsb+2500p+1470p} {vdd} {1016000p+10.0219*lsb+2500p+1530p} 0
+ {1036000p+8.2645*lsb+2500p-30p} 0 {1036000p+8.2645*lsb+2500p+30p} {vdd}
+ {1036000p+8.2645*lsb+2500p+1470p} {vdd} {1036000p+8.2645*lsb+2500p+1530p} 0
+ {1062000p+16.5000*lsb+2500p-30p} 0 {1062000p+16.5000*lsb+2500p+30p} {vdd}
+ {1062000p+16.5000*lsb+2500p+1470p} {vdd} {1062000p+16.5000*lsb+2500p+1530p} 0
+ {1082000p+9.5071*lsb+2500p-30p} 0 {1082000p+9.5071*lsb+2500p+30p} {vdd}
+ {1082000p+9.5071*lsb+2500p+1470p} {vdd} {1082000p+9.5071*lsb+2500p+1530p} 0 {1102000p+7.7498*lsb+2500p-30p} 0
+ {1102000p+7.7498*lsb+2500p+30p} {vdd} {1102000p+7.7498*lsb+2500p+1470p} {vdd}
+ {1102000p+7.7498*lsb+2500p+1530p} 0 {1128000p+17.1667*lsb+2500p-30p} 0 {1128000p+17.1667*lsb+2500p+30p} {vdd}
+ {1128000p+17.1667*lsb+2500p+1470p} {vdd} {1128000p+17.1667*lsb+2500p+1530p} 0
+ {1148000p+8.9924*lsb+2500p-30p} 0 {1148000p+8.9924*lsb+2500p+30p} {vdd}
+ {1148000p+8.9924*lsb+2500p+1470p} {vdd} {1148000p+8.9924*lsb+2500p+1530p} 0
+ {1168000p+10.2351*lsb+2500p-30p} 0 {1168000p+10.2351*lsb+2500p+30p} {vdd}
+ {1168000p+10.2351*lsb+2500p+1470p} {vdd} {1168000p+10.2351*lsb+2500p+1530p} 0
+ {1194000p+17.8333*lsb+2500p-30p} 0 {1194000p+17.8333*lsb+2500p+30p} {vdd}
+ {1194000p+17.8333*lsb+2500p+1470p} {vdd} {1194000p+17.8333*lsb+2500p+1530p} 0
+ {1214000p+8.4777*lsb+2500p-30p} 0 {1214000p+8.4777*lsb+2500p+30p} {vdd}
+ {1214000p+8.4777*lsb+2500p+1470p} {vdd} {1214000p+8.4777*lsb+2500p+1530p} 0 {1234000p+9.7203*lsb+2500p-30p} 0
+ {1234000p+9.7203*lsb+2500p+30p} {vdd} {1234000p+9.7203*lsb+2500p+1470p} {vdd}
+ {1234000p+9.7203*lsb+2500p+1530p} 0 {1260000p+18.5000*lsb+2500p-30p} 0 {1260000p+18.5000*lsb+2500p+30p} {vdd}
+ {1260000p+18.5000*lsb+2500p+1470p} {vdd} {1260000p+18.5000*lsb+2500p+1530p} 0
+ {1280000p+7.9630*lsb+2500p-30p} 0 {1280000p+7.9630*lsb+2500p+30p} {vdd}
+ {1280000p+7.9630*lsb+2500p+1470p} {vdd} {1280000p+7.9630*lsb+2500p+1530p} 0 {1300000p+9.2056*lsb+2500p-30p} 0
+ {1300000p+9.2056*lsb+2500p+30p} {vdd} {1300000p+9.2056*lsb+2500p+1470p} {vdd}
+ {1300000p+9.2056*lsb+2500p+1530p} 0 {1326000p+19.1667*lsb+2500p-30p} 0 {1326000p+19.1667*lsb+2500p+30p} {vdd}
+ {1326000p+19.1667*lsb+2500p+1470p} {vdd} {1326000p+19.1667*lsb+2500p+1530p} 0
+ {1346000p+10.4483*lsb+2500p-30p} 0 {1346000p+10.4483*lsb+2500p+30p} {vdd}
+ {1346000p+10.4483*lsb+2500p+1470p} {vdd} {1346000p+10.4483*lsb+2500p+1530p} 0
+ {1366000p+8.6909*lsb+2500p-30p} 0 {1366000p+8.6909*lsb+2500p+30p} {vdd}
+ {1366000p+8.6909*lsb+2500p+1470p} {vdd} {1366000p+8.6909*lsb+2500p+1530p} 0
+ {1392000p+19.8333*lsb+2500p-30p} 0 {1392000p+19.8333*lsb+2500p+30p} {vdd}
+ {1392000p+19.8333*lsb+2500p+1470p} {vdd} {1392000p+19.8333*lsb+2500p+1530p} 0
+ {1412000p+9.9335*lsb+2500p-30p} 0 {1412000p+9.9335*lsb+2500p+30p} {vdd}
+ {1412000p+9.9335*lsb+2500p+1470p} {vdd} {1412000p+9.9335*lsb+2500p+1530p} 0 {1432000p+8.1762*lsb+2500p-30p} 0
+ {1432000p+8.1762*lsb+2500p+30p} {vdd} {1432000p+8.1762*lsb+2500p+1470p} {vdd}
+ {1432000p+8.1762*lsb+2500p+1530p} 0 {1458000p+20.5000*lsb+2500p-30p} 0 {1458000p+20.5000*lsb+2500p+30p} {vdd}
+ {1458000p+20.5000*lsb+2500p+1470p} {vdd} {1458000p+20.5000*lsb+2500p+1530p} 0
+ {1478000p+9.4188*lsb+2500p-30p} 0 {1478000p+9.4188*lsb+2500p+30p} {vdd}
+ {1478000p+9.4188*lsb+2500p+1470p} {vdd} {1478000p+9.4188*lsb+2500p+1530p} 0 {1498000p+7.6615*lsb+2500p-30p} 0
+ {1498000p+7.6615*lsb+2500p+30p} {vdd} {1498000p+7.6615*lsb+2500p+1470p} {vdd}
+ {1498000p+7.6615*lsb+2500p+1530p} 0 {1524000p+21.1667*lsb+2500p-30p} 0 {1524000p+21.1667*lsb+2500p+30p} {vdd}
+ {1524000p+21.1667*lsb+2500p+1470p} {vdd} {1524000p+21.1667*lsb+2500p+1530p} 0
+ {1544000p+8.9041*lsb+2500p-30p} 0 {1544000p+8.9041*lsb+2500p+30p} {vdd}
+ {1544000p+8.9041*lsb+2500p+1470p} {vdd} {1544000p+8.9041*lsb+2500p+1530p} 0
+ {1564000p+10.1468*lsb+2500p-30p} 0 {1564000p+10.1468*lsb+2500p+30p} {vdd}
+ {1564000p+10.1468*lsb+2500p+1470p} {vdd} {1564000p+10.1468*lsb+2500p+1530p} 0)
vrst srst 0 pwl(0 {vdd} 1970p {vdd} 2030p 0 65970p 0 66030p {vdd} 67970p {vdd} 68030p 0 131970p 0 132030p {vdd}
+ 133970p {vdd} 134030p 0 197970p 0 198030p {vdd} 199970p {vdd} 200030p 0 263970p 0 264030p {vdd} 265970p {vdd}
+ 266030p 0 329970p 0 330030p {vdd} 331970p {vdd} 332030p 0 395970p 0 396030p {vdd} 397970p {vdd} 398030p 0
+ 461970p 0 462030p {vdd} 463970p {vdd} 464030p 0 527970p 0 528030p {vdd} 529970p {vdd} 530030p 0 593970p 0
+ 594030p {vdd} 595970p {vdd} 596030p 0 659970p 0 660030p {vdd} 661970p {vdd} 662030p 0 725970p 0 726030p {vdd}
+ 727970p {vdd} 728030p 0 791970p 0 792030p {vdd} 793970p {vdd} 794030p 0 857970p 0 858030p {vdd} 859970p {vdd}
+ 860030p 0 923970p 0 924030p {vdd} 925970p {vdd} 926030p 0 989970p 0 990030p {vdd} 991970p {vdd} 992030p 0
+ 1055970p 0 1056030p {vdd} 1057970p {vdd} 1058030p 0 1121970p 0 1122030p {vdd} 1123970p {vdd} 1124030p 0
+ 1187970p 0 1188030p {vdd} 1189970p {vdd} 1190030p 0 1253970p 0 1254030p {vdd} 1255970p {vdd} 1256030p 0
+ 1319970p 0 1320030p {vdd} 1321970p {vdd} 1322030p 0 1385970p 0 1386030p {vdd} 1387970p {vdd} 1388030p 0
+ 1451970p 0 1452030p {vdd} 1453970p {vdd} 1454030p 0 1517970p 0 1518030p {vdd} 1519970p {vdd} 1520030p 0)
* the schedule ends at 1584.000 ns

xben sen 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbst sst 0 0 vddd vddd st sky130_fd_sc_hd__buf_2
xbrst srst 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
cen en 0 8f     ; wire, about 40 um from yl_pfd
cst st 0 6f     ; wire, about 30 um from yl_pfd to both latch banks
crst rst 0 6f   ; wire, about 30 um between yl_gro and yl_gcnt

* ---- the gated ring and the counter, wired as in yl_tdc ------------------------------------------------------------
xgro vddd 0 en st rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 tap tapb yl_gro
xcnt vddd 0 tap tapb st rst c0 c1 c2 c3 c4 c5 h yl_gcnt
ctap tap 0 2f   ; wire, 5 um between yl_gro and yl_gcnt
ctapb tapb 0 2f ; wire, 5 um between yl_gro and yl_gcnt

* ---- loads: the logic's input cells, a kit buf_1 at each output and 5 fF of wire past it ---------------------------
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

* the tdc bench's settings (benches/tdc.sp): bypass, KLU, vntol 0.1 mV, trtol 0.3, 500 ps maximum step
.option method=trap bypass=1 trtol=0.3 klu vntol=1e-4
.control
set num_threads=1
save v(vs) v(en) v(st) v(xcnt.k0) v(bph0) v(bph1) v(bph2) v(bph3) v(bph4) v(bph5) v(bph6) v(bc0) v(bc1) v(bc2) v(bc3)
save v(bc4) v(bc5) v(bh)
tran 0.5n 1585n 0 500p
write restart.raw v(vs) v(en) v(st) v(xcnt.k0) v(bph0) v(bph1) v(bph2) v(bph3) v(bph4) v(bph5) v(bph6) v(bc0) v(bc1) v(bc2) v(bc3) v(bc4) v(bc5) v(bh)
.endc
.end
