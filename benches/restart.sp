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
* the corner's LSB on the extracted ring (the tdc bench's lsb_lock_ps), by the supply the deck sees
.param lsb = {vdd < 1.755 ? 72.7p : (vdd < 1.845 ? 56.1p : (43.5p))}
ven sen 0 pwl(0 0 11970p 0 12030p {vdd} {12000p+5.8333*lsb-30p} {vdd} {12000p+5.8333*lsb+30p} 0 31970p 0
+ 32030p {vdd} {32000p+8.7426*lsb-30p} {vdd} {32000p+8.7426*lsb+30p} 0 51970p 0 52030p {vdd}
+ {52000p+9.9853*lsb-30p} {vdd} {52000p+9.9853*lsb+30p} 0 83970p 0 84030p {vdd} {84000p+6.5000*lsb-30p} {vdd}
+ {84000p+6.5000*lsb+30p} 0 103970p 0 104030p {vdd} {104000p+8.2279*lsb-30p} {vdd} {104000p+8.2279*lsb+30p} 0
+ 123970p 0 124030p {vdd} {124000p+9.4706*lsb-30p} {vdd} {124000p+9.4706*lsb+30p} 0 155970p 0 156030p {vdd}
+ {156000p+7.1667*lsb-30p} {vdd} {156000p+7.1667*lsb+30p} 0 175970p 0 176030p {vdd}
+ {176000p+7.7132*lsb-30p} {vdd} {176000p+7.7132*lsb+30p} 0 195970p 0 196030p {vdd}
+ {196000p+8.9558*lsb-30p} {vdd} {196000p+8.9558*lsb+30p} 0 227970p 0 228030p {vdd}
+ {228000p+7.8333*lsb-30p} {vdd} {228000p+7.8333*lsb+30p} 0 247970p 0 248030p {vdd}
+ {248000p+10.1985*lsb-30p} {vdd} {248000p+10.1985*lsb+30p} 0 267970p 0 268030p {vdd}
+ {268000p+8.4411*lsb-30p} {vdd} {268000p+8.4411*lsb+30p} 0 299970p 0 300030p {vdd}
+ {300000p+8.5000*lsb-30p} {vdd} {300000p+8.5000*lsb+30p} 0 319970p 0 320030p {vdd}
+ {320000p+9.6838*lsb-30p} {vdd} {320000p+9.6838*lsb+30p} 0 339970p 0 340030p {vdd}
+ {340000p+7.9264*lsb-30p} {vdd} {340000p+7.9264*lsb+30p} 0 371970p 0 372030p {vdd}
+ {372000p+9.1667*lsb-30p} {vdd} {372000p+9.1667*lsb+30p} 0 391970p 0 392030p {vdd}
+ {392000p+9.1690*lsb-30p} {vdd} {392000p+9.1690*lsb+30p} 0 411970p 0 412030p {vdd}
+ {412000p+10.4117*lsb-30p} {vdd} {412000p+10.4117*lsb+30p} 0 443970p 0 444030p {vdd}
+ {444000p+9.8333*lsb-30p} {vdd} {444000p+9.8333*lsb+30p} 0 463970p 0 464030p {vdd}
+ {464000p+8.6543*lsb-30p} {vdd} {464000p+8.6543*lsb+30p} 0 483970p 0 484030p {vdd}
+ {484000p+9.8970*lsb-30p} {vdd} {484000p+9.8970*lsb+30p} 0 515970p 0 516030p {vdd}
+ {516000p+10.5000*lsb-30p} {vdd} {516000p+10.5000*lsb+30p} 0 535970p 0 536030p {vdd}
+ {536000p+8.1396*lsb-30p} {vdd} {536000p+8.1396*lsb+30p} 0 555970p 0 556030p {vdd}
+ {556000p+9.3823*lsb-30p} {vdd} {556000p+9.3823*lsb+30p} 0 587970p 0 588030p {vdd}
+ {588000p+11.1667*lsb-30p} {vdd} {588000p+11.1667*lsb+30p} 0 607970p 0 608030p {vdd}
+ {608000p+7.6249*lsb-30p} {vdd} {608000p+7.6249*lsb+30p} 0 627970p 0 628030p {vdd}
+ {628000p+8.8675*lsb-30p} {vdd} {628000p+8.8675*lsb+30p} 0 659970p 0 660030p {vdd}
+ {660000p+11.8333*lsb-30p} {vdd} {660000p+11.8333*lsb+30p} 0 679970p 0 680030p {vdd}
+ {680000p+10.1102*lsb-30p} {vdd} {680000p+10.1102*lsb+30p} 0 699970p 0 700030p {vdd}
+ {700000p+8.3528*lsb-30p} {vdd} {700000p+8.3528*lsb+30p} 0 731970p 0 732030p {vdd}
+ {732000p+12.5000*lsb-30p} {vdd} {732000p+12.5000*lsb+30p} 0 751970p 0 752030p {vdd}
+ {752000p+9.5955*lsb-30p} {vdd} {752000p+9.5955*lsb+30p} 0 771970p 0 772030p {vdd}
+ {772000p+7.8381*lsb-30p} {vdd} {772000p+7.8381*lsb+30p} 0 803970p 0 804030p {vdd}
+ {804000p+13.1667*lsb-30p} {vdd} {804000p+13.1667*lsb+30p} 0 823970p 0 824030p {vdd}
+ {824000p+9.0807*lsb-30p} {vdd} {824000p+9.0807*lsb+30p} 0 843970p 0 844030p {vdd}
+ {844000p+10.3234*lsb-30p} {vdd} {844000p+10.3234*lsb+30p} 0 875970p 0 876030p {vdd}
+ {876000p+13.8333*lsb-30p} {vdd} {876000p+13.8333*lsb+30p} 0 895970p 0 896030p {vdd}
+ {896000p+8.5660*lsb-30p} {vdd} {896000p+8.5660*lsb+30p} 0 915970p 0 916030p {vdd}
+ {916000p+9.8087*lsb-30p} {vdd} {916000p+9.8087*lsb+30p} 0 947970p 0 948030p {vdd}
+ {948000p+14.5000*lsb-30p} {vdd} {948000p+14.5000*lsb+30p} 0 967970p 0 968030p {vdd}
+ {968000p+8.0513*lsb-30p} {vdd} {968000p+8.0513*lsb+30p} 0 987970p 0 988030p {vdd}
+ {988000p+9.2939*lsb-30p} {vdd} {988000p+9.2939*lsb+30p} 0 1019970p 0 1020030p {vdd}
+ {1020000p+15.1667*lsb-30p} {vdd} {1020000p+15.1667*lsb+30p} 0 1039970p 0 1040030p {vdd}
+ {1040000p+7.5366*lsb-30p} {vdd} {1040000p+7.5366*lsb+30p} 0 1059970p 0 1060030p {vdd}
+ {1060000p+8.7792*lsb-30p} {vdd} {1060000p+8.7792*lsb+30p} 0 1091970p 0 1092030p {vdd}
+ {1092000p+15.8333*lsb-30p} {vdd} {1092000p+15.8333*lsb+30p} 0 1111970p 0 1112030p {vdd}
+ {1112000p+10.0219*lsb-30p} {vdd} {1112000p+10.0219*lsb+30p} 0 1131970p 0 1132030p {vdd}
+ {1132000p+8.2645*lsb-30p} {vdd} {1132000p+8.2645*lsb+30p} 0 1163970p 0 1164030p {vdd}
+ {1164000p+16.5000*lsb-30p} {vdd} {1164000p+16.5000*lsb+30p} 0 1183970p 0 1184030p {vdd}
+ {1184000p+9.5071*lsb-30p} {vdd} {1184000p+9.5071*lsb+30p} 0 1203970p 0 1204030p {vdd}
+ {1204000p+7.7498*lsb-30p} {vdd} {1204000p+7.7498*lsb+30p} 0 1235970p 0 1236030p {vdd}
+ {1236000p+17.1667*lsb-30p} {vdd} {1236000p+17.1667*lsb+30p} 0 1255970p 0 1256030p {vdd}
+ {1256000p+8.9924*lsb-30p} {vdd} {1256000p+8.9924*lsb+30p} 0 1275970p 0 1276030p {vdd}
+ {1276000p+10.2351*lsb-30p} {vdd} {1276000p+10.2351*lsb+30p} 0 1307970p 0 1308030p {vdd}
+ {1308000p+17.8333*lsb-30p} {vdd} {1308000p+17.8333*lsb+30p} 0 1327970p 0 1328030p {vdd}
+ {1328000p+8.4777*lsb-30p} {vdd} {1328000p+8.4777*lsb+30p} 0 1347970p 0 1348030p {vdd}
+ {1348000p+9.7203*lsb-30p} {vdd} {1348000p+9.7203*lsb+30p} 0 1379970p 0 1380030p {vdd}
+ {1380000p+18.5000*lsb-30p} {vdd} {1380000p+18.5000*lsb+30p} 0 1399970p 0 1400030p {vdd}
+ {1400000p+7.9630*lsb-30p} {vdd} {1400000p+7.9630*lsb+30p} 0 1419970p 0 1420030p {vdd}
+ {1420000p+9.2056*lsb-30p} {vdd} {1420000p+9.2056*lsb+30p} 0 1451970p 0 1452030p {vdd}
+ {1452000p+19.1667*lsb-30p} {vdd} {1452000p+19.1667*lsb+30p} 0 1471970p 0 1472030p {vdd}
+ {1472000p+10.4483*lsb-30p} {vdd} {1472000p+10.4483*lsb+30p} 0 1491970p 0 1492030p {vdd}
+ {1492000p+8.6909*lsb-30p} {vdd} {1492000p+8.6909*lsb+30p} 0 1523970p 0 1524030p {vdd}
+ {1524000p+19.8333*lsb-30p} {vdd} {1524000p+19.8333*lsb+30p} 0 1543970p 0 1544030p {vdd}
+ {1544000p+9.9335*lsb-30p} {vdd} {1544000p+9.9335*lsb+30p} 0 1563970p 0 1564030p {vdd}
+ {1564000p+8.1762*lsb-30p} {vdd} {1564000p+8.1762*lsb+30p} 0 1595970p 0 1596030p {vdd}
+ {1596000p+20.5000*lsb-30p} {vdd} {1596000p+20.5000*lsb+30p} 0 1615970p 0 1616030p {vdd}
+ {1616000p+9.4188*lsb-30p} {vdd} {1616000p+9.4188*lsb+30p} 0 1635970p 0 1636030p {vdd}
+ {1636000p+7.6615*lsb-30p} {vdd} {1636000p+7.6615*lsb+30p} 0 1667970p 0 1668030p {vdd}
+ {1668000p+21.1667*lsb-30p} {vdd} {1668000p+21.1667*lsb+30p} 0 1687970p 0 1688030p {vdd}
+ {1688000p+8.9041*lsb-30p} {vdd} {1688000p+8.9041*lsb+30p} 0 1707970p 0 1708030p {vdd}
+ {1708000p+10.1468*lsb-30p} {vdd} {1708000p+10.1468*lsb+30p} 0)
vst sst 0 pwl(0 0 {12000p+5.8333*lsb+2500p-30p} 0 {12000p+5.8333*lsb+2500p+30p} {vdd}
+ {12000p+5.8333*lsb+2500p+1470p} {vdd} {12000p+5.8333*lsb+2500p+1530p} 0 {32000p+8.7426*lsb+2500p-30p} 0
+ {32000p+8.7426*lsb+2500p+30p} {vdd} {32000p+8.7426*lsb+2500p+1470p} {vdd} {32000p+8.7426*lsb+2500p+1530p} 0
+ {52000p+9.9853*lsb+2500p-30p} 0 {52000p+9.9853*lsb+2500p+30p} {vdd} {52000p+9.9853*lsb+2500p+1470p} {vdd}
+ {52000p+9.9853*lsb+2500p+1530p} 0 {84000p+6.5000*lsb+2500p-30p} 0 {84000p+6.5000*lsb+2500p+30p} {vdd}
+ {84000p+6.5000*lsb+2500p+1470p} {vdd} {84000p+6.5000*lsb+2500p+1530p} 0 {104000p+8.2279*lsb+2500p-30p} 0
+ {104000p+8.2279*lsb+2500p+30p} {vdd} {104000p+8.2279*lsb+2500p+1470p} {vdd}
+ {104000p+8.2279*lsb+2500p+1530p} 0 {124000p+9.4706*lsb+2500p-30p} 0 {124000p+9.4706*lsb+2500p+30p} {vdd}
+ {124000p+9.4706*lsb+2500p+1470p} {vdd} {124000p+9.4706*lsb+2500p+1530p} 0 {156000p+7.1667*lsb+2500p-30p} 0
+ {156000p+7.1667*lsb+2500p+30p} {vdd} {156000p+7.1667*lsb+2500p+1470p} {vdd}
+ {156000p+7.1667*lsb+2500p+1530p} 0 {176000p+7.7132*lsb+2500p-30p} 0 {176000p+7.7132*lsb+2500p+30p} {vdd}
+ {176000p+7.7132*lsb+2500p+1470p} {vdd} {176000p+7.7132*lsb+2500p+1530p} 0 {196000p+8.9558*lsb+2500p-30p} 0
+ {196000p+8.9558*lsb+2500p+30p} {vdd} {196000p+8.9558*lsb+2500p+1470p} {vdd}
+ {196000p+8.9558*lsb+2500p+1530p} 0 {228000p+7.8333*lsb+2500p-30p} 0 {228000p+7.8333*lsb+2500p+30p} {vdd}
+ {228000p+7.8333*lsb+2500p+1470p} {vdd} {228000p+7.8333*lsb+2500p+1530p} 0 {248000p+10.1985*lsb+2500p-30p} 0
+ {248000p+10.1985*lsb+2500p+30p} {vdd} {248000p+10.1985*lsb+2500p+1470p} {vdd}
+ {248000p+10.1985*lsb+2500p+1530p} 0 {268000p+8.4411*lsb+2500p-30p} 0 {268000p+8.4411*lsb+2500p+30p} {vdd}
+ {268000p+8.4411*lsb+2500p+1470p} {vdd} {268000p+8.4411*lsb+2500p+1530p} 0 {300000p+8.5000*lsb+2500p-30p} 0
+ {300000p+8.5000*lsb+2500p+30p} {vdd} {300000p+8.5000*lsb+2500p+1470p} {vdd}
+ {300000p+8.5000*lsb+2500p+1530p} 0 {320000p+9.6838*lsb+2500p-30p} 0 {320000p+9.6838*lsb+2500p+30p} {vdd}
+ {320000p+9.6838*lsb+2500p+1470p} {vdd} {320000p+9.6838*lsb+2500p+1530p} 0 {340000p+7.9264*lsb+2500p-30p} 0
+ {340000p+7.9264*lsb+2500p+30p} {vdd} {340000p+7.9264*lsb+2500p+1470p} {vdd}
+ {340000p+7.9264*lsb+2500p+1530p} 0 {372000p+9.1667*lsb+2500p-30p} 0 {372000p+9.1667*lsb+2500p+30p} {vdd}
+ {372000p+9.1667*lsb+2500p+1470p} {vdd} {372000p+9.1667*lsb+2500p+1530p} 0 {392000p+9.1690*lsb+2500p-30p} 0
+ {392000p+9.1690*lsb+2500p+30p} {vdd} {392000p+9.1690*lsb+2500p+1470p} {vdd}
+ {392000p+9.1690*lsb+2500p+1530p} 0 {412000p+10.4117*lsb+2500p-30p} 0 {412000p+10.4117*lsb+2500p+30p} {vdd}
+ {412000p+10.4117*lsb+2500p+1470p} {vdd} {412000p+10.4117*lsb+2500p+1530p} 0 {444000p+9.8333*lsb+2500p-30p} 0
+ {444000p+9.8333*lsb+2500p+30p} {vdd} {444000p+9.8333*lsb+2500p+1470p} {vdd}
+ {444000p+9.8333*lsb+2500p+1530p} 0 {464000p+8.6543*lsb+2500p-30p} 0 {464000p+8.6543*lsb+2500p+30p} {vdd}
+ {464000p+8.6543*lsb+2500p+1470p} {vdd} {464000p+8.6543*lsb+2500p+1530p} 0 {484000p+9.8970*lsb+2500p-30p} 0
+ {484000p+9.8970*lsb+2500p+30p} {vdd} {484000p+9.8970*lsb+2500p+1470p} {vdd}
+ {484000p+9.8970*lsb+2500p+1530p} 0 {516000p+10.5000*lsb+2500p-30p} 0 {516000p+10.5000*lsb+2500p+30p} {vdd}
+ {516000p+10.5000*lsb+2500p+1470p} {vdd} {516000p+10.5000*lsb+2500p+1530p} 0 {536000p+8.1396*lsb+2500p-30p} 0
+ {536000p+8.1396*lsb+2500p+30p} {vdd} {536000p+8.1396*lsb+2500p+1470p} {vdd}
+ {536000p+8.1396*lsb+2500p+1530p} 0 {556000p+9.3823*lsb+2500p-30p} 0 {556000p+9.3823*lsb+2500p+30p} {vdd}
+ {556000p+9.3823*lsb+2500p+1470p} {vdd} {556000p+9.3823*lsb+2500p+1530p} 0 {588000p+11.1667*lsb+2500p-30p} 0
+ {588000p+11.1667*lsb+2500p+30p} {vdd} {588000p+11.1667*lsb+2500p+1470p} {vdd}
+ {588000p+11.1667*lsb+2500p+1530p} 0 {608000p+7.6249*lsb+2500p-30p} 0 {608000p+7.6249*lsb+2500p+30p} {vdd}
+ {608000p+7.6249*lsb+2500p+1470p} {vdd} {608000p+7.6249*lsb+2500p+1530p} 0 {628000p+8.8675*lsb+2500p-30p} 0
+ {628000p+8.8675*lsb+2500p+30p} {vdd} {628000p+8.8675*lsb+2500p+1470p} {vdd}
+ {628000p+8.8675*lsb+2500p+1530p} 0 {660000p+11.8333*lsb+2500p-30p} 0 {660000p+11.8333*lsb+2500p+30p} {vdd}
+ {660000p+11.8333*lsb+2500p+1470p} {vdd} {660000p+11.8333*lsb+2500p+1530p} 0 {680000p+10.1102*lsb+2500p-30p} 0
+ {680000p+10.1102*lsb+2500p+30p} {vdd} {680000p+10.1102*lsb+2500p+1470p} {vdd}
+ {680000p+10.1102*lsb+2500p+1530p} 0 {700000p+8.3528*lsb+2500p-30p} 0 {700000p+8.3528*lsb+2500p+30p} {vdd}
+ {700000p+8.3528*lsb+2500p+1470p} {vdd} {700000p+8.3528*lsb+2500p+1530p} 0 {732000p+12.5000*lsb+2500p-30p} 0
+ {732000p+12.5000*lsb+2500p+30p} {vdd} {732000p+12.5000*lsb+2500p+1470p} {vdd}
+ {732000p+12.5000*lsb+2500p+1530p} 0 {752000p+9.5955*lsb+2500p-30p} 0 {752000p+9.5955*lsb+2500p+30p} {vdd}
+ {752000p+9.5955*lsb+2500p+1470p} {vdd} {752000p+9.5955*lsb+2500p+1530p} 0 {772000p+7.8381*lsb+2500p-30p} 0
+ {772000p+7.8381*lsb+2500p+30p} {vdd} {772000p+7.8381*lsb+2500p+1470p} {vdd}
+ {772000p+7.8381*lsb+2500p+1530p} 0 {804000p+13.1667*lsb+2500p-30p} 0 {804000p+13.1667*lsb+2500p+30p} {vdd}
+ {804000p+13.1667*lsb+2500p+1470p} {vdd} {804000p+13.1667*lsb+2500p+1530p} 0 {824000p+9.0807*lsb+2500p-30p} 0
+ {824000p+9.0807*lsb+2500p+30p} {vdd} {824000p+9.0807*lsb+2500p+1470p} {vdd}
+ {824000p+9.0807*lsb+2500p+1530p} 0 {844000p+10.3234*lsb+2500p-30p} 0 {844000p+10.3234*lsb+2500p+30p} {vdd}
+ {844000p+10.3234*lsb+2500p+1470p} {vdd} {844000p+10.3234*lsb+2500p+1530p} 0 {876000p+13.8333*lsb+2500p-30p} 0
+ {876000p+13.8333*lsb+2500p+30p} {vdd} {876000p+13.8333*lsb+2500p+1470p} {vdd}
+ {876000p+13.8333*lsb+2500p+1530p} 0 {896000p+8.5660*lsb+2500p-30p} 0 {896000p+8.5660*lsb+2500p+30p} {vdd}
+ {896000p+8.5660*lsb+2500p+1470p} {vdd} {896000p+8.5660*lsb+2500p+1530p} 0 {916000p+9.8087*lsb+2500p-30p} 0
+ {916000p+9.8087*lsb+2500p+30p} {vdd} {916000p+9.8087*lsb+2500p+1470p} {vdd}
+ {916000p+9.8087*lsb+2500p+1530p} 0 {948000p+14.5000*lsb+2500p-30p} 0 {948000p+14.5000*lsb+2500p+30p} {vdd}
+ {948000p+14.5000*lsb+2500p+1470p} {vdd} {948000p+14.5000*lsb+2500p+1530p} 0 {968000p+8.0513*lsb+2500p-30p} 0
+ {968000p+8.0513*lsb+2500p+30p} {vdd} {968000p+8.0513*lsb+2500p+1470p} {vdd}
+ {968000p+8.0513*lsb+2500p+1530p} 0 {988000p+9.2939*lsb+2500p-30p} 0 {988000p+9.2939*lsb+2500p+30p} {vdd}
+ {988000p+9.2939*lsb+2500p+1470p} {vdd} {988000p+9.2939*lsb+2500p+1530p} 0 {1020000p+15.1667*lsb+2500p-30p} 0
+ {1020000p+15.1667*lsb+2500p+30p} {vdd} {1020000p+15.1667*lsb+2500p+1470p} {vdd}
+ {1020000p+15.1667*lsb+2500p+1530p} 0 {1040000p+7.5366*lsb+2500p-30p} 0 {1040000p+7.5366*lsb+2500p+30p} {vdd}
+ {1040000p+7.5366*lsb+2500p+1470p} {vdd} {1040000p+7.5366*lsb+2500p+1530p} 0 {1060000p+8.7792*lsb+2500p-30p} 0
+ {1060000p+8.7792*lsb+2500p+30p} {vdd} {1060000p+8.7792*lsb+2500p+1470p} {vdd}
+ {1060000p+8.7792*lsb+2500p+1530p} 0 {1092000p+15.8333*lsb+2500p-30p} 0 {1092000p+15.8333*lsb+2500p+30p} {vdd}
+ {1092000p+15.8333*lsb+2500p+1470p} {vdd} {1092000p+15.8333*lsb+2500p+1530p} 0
+ {1112000p+10.0219*lsb+2500p-30p} 0 {1112000p+10.0219*lsb+2500p+30p} {vdd}
+ {1112000p+10.0219*lsb+2500p+1470p} {vdd} {1112000p+10.0219*lsb+2500p+1530p} 0
+ {1132000p+8.2645*lsb+2500p-30p} 0 {1132000p+8.2645*lsb+2500p+30p} {vdd}
+ {1132000p+8.2645*lsb+2500p+1470p} {vdd} {1132000p+8.2645*lsb+2500p+1530p} 0
+ {1164000p+16.5000*lsb+2500p-30p} 0 {1164000p+16.5000*lsb+2500p+30p} {vdd}
+ {1164000p+16.5000*lsb+2500p+1470p} {vdd} {1164000p+16.5000*lsb+2500p+1530p} 0
+ {1184000p+9.5071*lsb+2500p-30p} 0 {1184000p+9.5071*lsb+2500p+30p} {vdd}
+ {1184000p+9.5071*lsb+2500p+1470p} {vdd} {1184000p+9.5071*lsb+2500p+1530p} 0 {1204000p+7.7498*lsb+2500p-30p} 0
+ {1204000p+7.7498*lsb+2500p+30p} {vdd} {1204000p+7.7498*lsb+2500p+1470p} {vdd}
+ {1204000p+7.7498*lsb+2500p+1530p} 0 {1236000p+17.1667*lsb+2500p-30p} 0 {1236000p+17.1667*lsb+2500p+30p} {vdd}
+ {1236000p+17.1667*lsb+2500p+1470p} {vdd} {1236000p+17.1667*lsb+2500p+1530p} 0
+ {1256000p+8.9924*lsb+2500p-30p} 0 {1256000p+8.9924*lsb+2500p+30p} {vdd}
+ {1256000p+8.9924*lsb+2500p+1470p} {vdd} {1256000p+8.9924*lsb+2500p+1530p} 0
+ {1276000p+10.2351*lsb+2500p-30p} 0 {1276000p+10.2351*lsb+2500p+30p} {vdd}
+ {1276000p+10.2351*lsb+2500p+1470p} {vdd} {1276000p+10.2351*lsb+2500p+1530p} 0
+ {1308000p+17.8333*lsb+2500p-30p} 0 {1308000p+17.8333*lsb+2500p+30p} {vdd}
+ {1308000p+17.8333*lsb+2500p+1470p} {vdd} {1308000p+17.8333*lsb+2500p+1530p} 0
+ {1328000p+8.4777*lsb+2500p-30p} 0 {1328000p+8.4777*lsb+2500p+30p} {vdd}
+ {1328000p+8.4777*lsb+2500p+1470p} {vdd} {1328000p+8.4777*lsb+2500p+1530p} 0 {1348000p+9.7203*lsb+2500p-30p} 0
+ {1348000p+9.7203*lsb+2500p+30p} {vdd} {1348000p+9.7203*lsb+2500p+1470p} {vdd}
+ {1348000p+9.7203*lsb+2500p+1530p} 0 {1380000p+18.5000*lsb+2500p-30p} 0 {1380000p+18.5000*lsb+2500p+30p} {vdd}
+ {1380000p+18.5000*lsb+2500p+1470p} {vdd} {1380000p+18.5000*lsb+2500p+1530p} 0
+ {1400000p+7.9630*lsb+2500p-30p} 0 {1400000p+7.9630*lsb+2500p+30p} {vdd}
+ {1400000p+7.9630*lsb+2500p+1470p} {vdd} {1400000p+7.9630*lsb+2500p+1530p} 0 {1420000p+9.2056*lsb+2500p-30p} 0
+ {1420000p+9.2056*lsb+2500p+30p} {vdd} {1420000p+9.2056*lsb+2500p+1470p} {vdd}
+ {1420000p+9.2056*lsb+2500p+1530p} 0 {1452000p+19.1667*lsb+2500p-30p} 0 {1452000p+19.1667*lsb+2500p+30p} {vdd}
+ {1452000p+19.1667*lsb+2500p+1470p} {vdd} {1452000p+19.1667*lsb+2500p+1530p} 0
+ {1472000p+10.4483*lsb+2500p-30p} 0 {1472000p+10.4483*lsb+2500p+30p} {vdd}
+ {1472000p+10.4483*lsb+2500p+1470p} {vdd} {1472000p+10.4483*lsb+2500p+1530p} 0
+ {1492000p+8.6909*lsb+2500p-30p} 0 {1492000p+8.6909*lsb+2500p+30p} {vdd}
+ {1492000p+8.6909*lsb+2500p+1470p} {vdd} {1492000p+8.6909*lsb+2500p+1530p} 0
+ {1524000p+19.8333*lsb+2500p-30p} 0 {1524000p+19.8333*lsb+2500p+30p} {vdd}
+ {1524000p+19.8333*lsb+2500p+1470p} {vdd} {1524000p+19.8333*lsb+2500p+1530p} 0
+ {1544000p+9.9335*lsb+2500p-30p} 0 {1544000p+9.9335*lsb+2500p+30p} {vdd}
+ {1544000p+9.9335*lsb+2500p+1470p} {vdd} {1544000p+9.9335*lsb+2500p+1530p} 0 {1564000p+8.1762*lsb+2500p-30p} 0
+ {1564000p+8.1762*lsb+2500p+30p} {vdd} {1564000p+8.1762*lsb+2500p+1470p} {vdd}
+ {1564000p+8.1762*lsb+2500p+1530p} 0 {1596000p+20.5000*lsb+2500p-30p} 0 {1596000p+20.5000*lsb+2500p+30p} {vdd}
+ {1596000p+20.5000*lsb+2500p+1470p} {vdd} {1596000p+20.5000*lsb+2500p+1530p} 0
+ {1616000p+9.4188*lsb+2500p-30p} 0 {1616000p+9.4188*lsb+2500p+30p} {vdd}
+ {1616000p+9.4188*lsb+2500p+1470p} {vdd} {1616000p+9.4188*lsb+2500p+1530p} 0 {1636000p+7.6615*lsb+2500p-30p} 0
+ {1636000p+7.6615*lsb+2500p+30p} {vdd} {1636000p+7.6615*lsb+2500p+1470p} {vdd}
+ {1636000p+7.6615*lsb+2500p+1530p} 0 {1668000p+21.1667*lsb+2500p-30p} 0 {1668000p+21.1667*lsb+2500p+30p} {vdd}
+ {1668000p+21.1667*lsb+2500p+1470p} {vdd} {1668000p+21.1667*lsb+2500p+1530p} 0
+ {1688000p+8.9041*lsb+2500p-30p} 0 {1688000p+8.9041*lsb+2500p+30p} {vdd}
+ {1688000p+8.9041*lsb+2500p+1470p} {vdd} {1688000p+8.9041*lsb+2500p+1530p} 0
+ {1708000p+10.1468*lsb+2500p-30p} 0 {1708000p+10.1468*lsb+2500p+30p} {vdd}
+ {1708000p+10.1468*lsb+2500p+1470p} {vdd} {1708000p+10.1468*lsb+2500p+1530p} 0)
vrst srst 0 pwl(0 {vdd} 7970p {vdd} 8030p 0 71970p 0 72030p {vdd} 79970p {vdd} 80030p 0 143970p 0 144030p {vdd}
+ 151970p {vdd} 152030p 0 215970p 0 216030p {vdd} 223970p {vdd} 224030p 0 287970p 0 288030p {vdd} 295970p {vdd}
+ 296030p 0 359970p 0 360030p {vdd} 367970p {vdd} 368030p 0 431970p 0 432030p {vdd} 439970p {vdd} 440030p 0
+ 503970p 0 504030p {vdd} 511970p {vdd} 512030p 0 575970p 0 576030p {vdd} 583970p {vdd} 584030p 0 647970p 0
+ 648030p {vdd} 655970p {vdd} 656030p 0 719970p 0 720030p {vdd} 727970p {vdd} 728030p 0 791970p 0 792030p {vdd}
+ 799970p {vdd} 800030p 0 863970p 0 864030p {vdd} 871970p {vdd} 872030p 0 935970p 0 936030p {vdd} 943970p {vdd}
+ 944030p 0 1007970p 0 1008030p {vdd} 1015970p {vdd} 1016030p 0 1079970p 0 1080030p {vdd} 1087970p {vdd}
+ 1088030p 0 1151970p 0 1152030p {vdd} 1159970p {vdd} 1160030p 0 1223970p 0 1224030p {vdd} 1231970p {vdd}
+ 1232030p 0 1295970p 0 1296030p {vdd} 1303970p {vdd} 1304030p 0 1367970p 0 1368030p {vdd} 1375970p {vdd}
+ 1376030p 0 1439970p 0 1440030p {vdd} 1447970p {vdd} 1448030p 0 1511970p 0 1512030p {vdd} 1519970p {vdd}
+ 1520030p 0 1583970p 0 1584030p {vdd} 1591970p {vdd} 1592030p 0 1655970p 0 1656030p {vdd} 1663970p {vdd}
+ 1664030p 0)
* the schedule ends at 1728.000 ns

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
save v(vs) v(en) v(st) v(xcnt.k0) v(xcnt.kh) v(bph0) v(bph1) v(bph2) v(bph3) v(bph4) v(bph5) v(bph6)
save v(bc0) v(bc1) v(bc2) v(bc3) v(bc4) v(bc5) v(bh)
tran 0.5n 1729n 0 500p
write restart.raw v(vs) v(en) v(st) v(xcnt.k0) v(xcnt.kh) v(bph0) v(bph1) v(bph2) v(bph3) v(bph4) v(bph5) v(bph6) v(bc0) v(bc1) v(bc2) v(bc3) v(bc4) v(bc5) v(bh)
.endc
.end
