delay: gate delay tables at tt: inverter and gated-ring stage delay against width and load
* ------------------------------------------------------------------------------------------------------------------
* delay.sp   inverter and gated-ring stage delay tables, tt
* ------------------------------------------------------------------------------------------------------------------

* ---- rows: each device under test from the common 50 ps-edge source through its own 50 ohm -----------------------
vsup vddd 0 {vdd} ; ideal: a sizing table is taken at the nominal supply, every row alike
vin ain 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
ri042_5 ain in_i042_5 50
Xni042_5 o_i042_5 in_i042_5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpi042_5 o_i042_5 in_i042_5 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
ci042_5 o_i042_5 0 5f
ri042_10 ain in_i042_10 50
Xni042_10 o_i042_10 in_i042_10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpi042_10 o_i042_10 in_i042_10 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
ci042_10 o_i042_10 0 10f
ri042_20 ain in_i042_20 50
Xni042_20 o_i042_20 in_i042_20 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpi042_20 o_i042_20 in_i042_20 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
ci042_20 o_i042_20 0 20f
ri042_50 ain in_i042_50 50
Xni042_50 o_i042_50 in_i042_50 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpi042_50 o_i042_50 in_i042_50 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
ci042_50 o_i042_50 0 50f
ri1_5 ain in_i1_5 50
Xni1_5 o_i1_5 in_i1_5 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpi1_5 o_i1_5 in_i1_5 vddd vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ci1_5 o_i1_5 0 5f
ri1_10 ain in_i1_10 50
Xni1_10 o_i1_10 in_i1_10 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpi1_10 o_i1_10 in_i1_10 vddd vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ci1_10 o_i1_10 0 10f
ri1_20 ain in_i1_20 50
Xni1_20 o_i1_20 in_i1_20 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpi1_20 o_i1_20 in_i1_20 vddd vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ci1_20 o_i1_20 0 20f
ri1_50 ain in_i1_50 50
Xni1_50 o_i1_50 in_i1_50 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpi1_50 o_i1_50 in_i1_50 vddd vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ci1_50 o_i1_50 0 50f
ri2_5 ain in_i2_5 50
Xni2_5 o_i2_5 in_i2_5 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpi2_5 o_i2_5 in_i2_5 vddd vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
ci2_5 o_i2_5 0 5f
ri2_10 ain in_i2_10 50
Xni2_10 o_i2_10 in_i2_10 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpi2_10 o_i2_10 in_i2_10 vddd vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
ci2_10 o_i2_10 0 10f
ri2_20 ain in_i2_20 50
Xni2_20 o_i2_20 in_i2_20 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpi2_20 o_i2_20 in_i2_20 vddd vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
ci2_20 o_i2_20 0 20f
ri2_50 ain in_i2_50 50
Xni2_50 o_i2_50 in_i2_50 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpi2_50 o_i2_50 in_i2_50 vddd vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
ci2_50 o_i2_50 0 50f
ri4_5 ain in_i4_5 50
Xni4_5 o_i4_5 in_i4_5 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpi4_5 o_i4_5 in_i4_5 vddd vddd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
ci4_5 o_i4_5 0 5f
ri4_10 ain in_i4_10 50
Xni4_10 o_i4_10 in_i4_10 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpi4_10 o_i4_10 in_i4_10 vddd vddd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
ci4_10 o_i4_10 0 10f
ri4_20 ain in_i4_20 50
Xni4_20 o_i4_20 in_i4_20 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpi4_20 o_i4_20 in_i4_20 vddd vddd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
ci4_20 o_i4_20 0 20f
ri4_50 ain in_i4_50 50
Xni4_50 o_i4_50 in_i4_50 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpi4_50 o_i4_50 in_i4_50 vddd vddd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
ci4_50 o_i4_50 0 50f
rg1_10 ain in_g1_10 50
Xpg1_10 o_g1_10 in_g1_10 xp_g1_10 vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpsg1_10 xp_g1_10 0 vddd vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnsg1_10 xn_g1_10 vddd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xng1_10 o_g1_10 in_g1_10 xn_g1_10 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cg1_10 o_g1_10 0 10f
cxg1_10 xp_g1_10 0 2f
cyg1_10 xn_g1_10 0 2f
rg1_15 ain in_g1_15 50
Xpg1_15 o_g1_15 in_g1_15 xp_g1_15 vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpsg1_15 xp_g1_15 0 vddd vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnsg1_15 xn_g1_15 vddd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xng1_15 o_g1_15 in_g1_15 xn_g1_15 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cg1_15 o_g1_15 0 15f
cxg1_15 xp_g1_15 0 2f
cyg1_15 xn_g1_15 0 2f
rg1_25 ain in_g1_25 50
Xpg1_25 o_g1_25 in_g1_25 xp_g1_25 vddd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpsg1_25 xp_g1_25 0 vddd vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnsg1_25 xn_g1_25 vddd 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xng1_25 o_g1_25 in_g1_25 xn_g1_25 0 sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cg1_25 o_g1_25 0 25f
cxg1_25 xp_g1_25 0 2f
cyg1_25 xn_g1_25 0 2f
rg2_10 ain in_g2_10 50
Xpg2_10 o_g2_10 in_g2_10 xp_g2_10 vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpsg2_10 xp_g2_10 0 vddd vddd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xnsg2_10 xn_g2_10 vddd 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xng2_10 o_g2_10 in_g2_10 xn_g2_10 0 sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cg2_10 o_g2_10 0 10f
cxg2_10 xp_g2_10 0 2f
cyg2_10 xn_g2_10 0 2f
rg2_15 ain in_g2_15 50
Xpg2_15 o_g2_15 in_g2_15 xp_g2_15 vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpsg2_15 xp_g2_15 0 vddd vddd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xnsg2_15 xn_g2_15 vddd 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xng2_15 o_g2_15 in_g2_15 xn_g2_15 0 sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cg2_15 o_g2_15 0 15f
cxg2_15 xp_g2_15 0 2f
cyg2_15 xn_g2_15 0 2f
rg2_25 ain in_g2_25 50
Xpg2_25 o_g2_25 in_g2_25 xp_g2_25 vddd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpsg2_25 xp_g2_25 0 vddd vddd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xnsg2_25 xn_g2_25 vddd 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xng2_25 o_g2_25 in_g2_25 xn_g2_25 0 sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cg2_25 o_g2_25 0 25f
cxg2_25 xp_g2_25 0 2f
cyg2_25 xn_g2_25 0 2f
rg3_10 ain in_g3_10 50
Xpg3_10 o_g3_10 in_g3_10 xp_g3_10 vddd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpsg3_10 xp_g3_10 0 vddd vddd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xnsg3_10 xn_g3_10 vddd 0 0 sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xng3_10 o_g3_10 in_g3_10 xn_g3_10 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cg3_10 o_g3_10 0 10f
cxg3_10 xp_g3_10 0 2f
cyg3_10 xn_g3_10 0 2f
rg3_15 ain in_g3_15 50
Xpg3_15 o_g3_15 in_g3_15 xp_g3_15 vddd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpsg3_15 xp_g3_15 0 vddd vddd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xnsg3_15 xn_g3_15 vddd 0 0 sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xng3_15 o_g3_15 in_g3_15 xn_g3_15 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cg3_15 o_g3_15 0 15f
cxg3_15 xp_g3_15 0 2f
cyg3_15 xn_g3_15 0 2f
rg3_25 ain in_g3_25 50
Xpg3_25 o_g3_25 in_g3_25 xp_g3_25 vddd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xpsg3_25 xp_g3_25 0 vddd vddd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xnsg3_25 xn_g3_25 vddd 0 0 sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xng3_25 o_g3_25 in_g3_25 xn_g3_25 0 sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cg3_25 o_g3_25 0 25f
cxg3_25 xp_g3_25 0 2f
cyg3_25 xn_g3_25 0 2f

* ---- run: trap, 2 ps maximum step --------------------------------------------------------------------------------
.option method=trap
.control
set num_threads=1
* max step 2 ps: 25 points on the fastest 50 ps edge
tran 2p 4n 0 2p
let half = 0.5 * v(vddd)[0]
echo "width_um,load_ff,delay_ps" > delay_inv.csv
echo "width_um,load_ff,delay_ps" > delay_gro.csv
meas tran tf_i042_5 trig v(in_i042_5) val=half rise=1 targ v(o_i042_5) val=half fall=1
meas tran tr_i042_5 trig v(in_i042_5) val=half fall=1 targ v(o_i042_5) val=half rise=1
let inv_w042_c5_ps = 0.5e12 * (tf_i042_5 + tr_i042_5)
echo inv_w042_c5_ps = $&inv_w042_c5_ps
echo "0.42,5,$&inv_w042_c5_ps" >> delay_inv.csv
meas tran tf_i042_10 trig v(in_i042_10) val=half rise=1 targ v(o_i042_10) val=half fall=1
meas tran tr_i042_10 trig v(in_i042_10) val=half fall=1 targ v(o_i042_10) val=half rise=1
let inv_w042_c10_ps = 0.5e12 * (tf_i042_10 + tr_i042_10)
echo inv_w042_c10_ps = $&inv_w042_c10_ps
echo "0.42,10,$&inv_w042_c10_ps" >> delay_inv.csv
meas tran tf_i042_20 trig v(in_i042_20) val=half rise=1 targ v(o_i042_20) val=half fall=1
meas tran tr_i042_20 trig v(in_i042_20) val=half fall=1 targ v(o_i042_20) val=half rise=1
let inv_w042_c20_ps = 0.5e12 * (tf_i042_20 + tr_i042_20)
echo inv_w042_c20_ps = $&inv_w042_c20_ps
echo "0.42,20,$&inv_w042_c20_ps" >> delay_inv.csv
meas tran tf_i042_50 trig v(in_i042_50) val=half rise=1 targ v(o_i042_50) val=half fall=1
meas tran tr_i042_50 trig v(in_i042_50) val=half fall=1 targ v(o_i042_50) val=half rise=1
let inv_w042_c50_ps = 0.5e12 * (tf_i042_50 + tr_i042_50)
echo inv_w042_c50_ps = $&inv_w042_c50_ps
echo "0.42,50,$&inv_w042_c50_ps" >> delay_inv.csv
meas tran tf_i1_5 trig v(in_i1_5) val=half rise=1 targ v(o_i1_5) val=half fall=1
meas tran tr_i1_5 trig v(in_i1_5) val=half fall=1 targ v(o_i1_5) val=half rise=1
let inv_w1_c5_ps = 0.5e12 * (tf_i1_5 + tr_i1_5)
echo inv_w1_c5_ps = $&inv_w1_c5_ps
echo "1,5,$&inv_w1_c5_ps" >> delay_inv.csv
meas tran tf_i1_10 trig v(in_i1_10) val=half rise=1 targ v(o_i1_10) val=half fall=1
meas tran tr_i1_10 trig v(in_i1_10) val=half fall=1 targ v(o_i1_10) val=half rise=1
let inv_w1_c10_ps = 0.5e12 * (tf_i1_10 + tr_i1_10)
echo inv_w1_c10_ps = $&inv_w1_c10_ps
echo "1,10,$&inv_w1_c10_ps" >> delay_inv.csv
meas tran tf_i1_20 trig v(in_i1_20) val=half rise=1 targ v(o_i1_20) val=half fall=1
meas tran tr_i1_20 trig v(in_i1_20) val=half fall=1 targ v(o_i1_20) val=half rise=1
let inv_w1_c20_ps = 0.5e12 * (tf_i1_20 + tr_i1_20)
echo inv_w1_c20_ps = $&inv_w1_c20_ps
echo "1,20,$&inv_w1_c20_ps" >> delay_inv.csv
meas tran tf_i1_50 trig v(in_i1_50) val=half rise=1 targ v(o_i1_50) val=half fall=1
meas tran tr_i1_50 trig v(in_i1_50) val=half fall=1 targ v(o_i1_50) val=half rise=1
let inv_w1_c50_ps = 0.5e12 * (tf_i1_50 + tr_i1_50)
echo inv_w1_c50_ps = $&inv_w1_c50_ps
echo "1,50,$&inv_w1_c50_ps" >> delay_inv.csv
meas tran tf_i2_5 trig v(in_i2_5) val=half rise=1 targ v(o_i2_5) val=half fall=1
meas tran tr_i2_5 trig v(in_i2_5) val=half fall=1 targ v(o_i2_5) val=half rise=1
let inv_w2_c5_ps = 0.5e12 * (tf_i2_5 + tr_i2_5)
echo inv_w2_c5_ps = $&inv_w2_c5_ps
echo "2,5,$&inv_w2_c5_ps" >> delay_inv.csv
meas tran tf_i2_10 trig v(in_i2_10) val=half rise=1 targ v(o_i2_10) val=half fall=1
meas tran tr_i2_10 trig v(in_i2_10) val=half fall=1 targ v(o_i2_10) val=half rise=1
let inv_w2_c10_ps = 0.5e12 * (tf_i2_10 + tr_i2_10)
echo inv_w2_c10_ps = $&inv_w2_c10_ps
echo "2,10,$&inv_w2_c10_ps" >> delay_inv.csv
meas tran tf_i2_20 trig v(in_i2_20) val=half rise=1 targ v(o_i2_20) val=half fall=1
meas tran tr_i2_20 trig v(in_i2_20) val=half fall=1 targ v(o_i2_20) val=half rise=1
let inv_w2_c20_ps = 0.5e12 * (tf_i2_20 + tr_i2_20)
echo inv_w2_c20_ps = $&inv_w2_c20_ps
echo "2,20,$&inv_w2_c20_ps" >> delay_inv.csv
meas tran tf_i2_50 trig v(in_i2_50) val=half rise=1 targ v(o_i2_50) val=half fall=1
meas tran tr_i2_50 trig v(in_i2_50) val=half fall=1 targ v(o_i2_50) val=half rise=1
let inv_w2_c50_ps = 0.5e12 * (tf_i2_50 + tr_i2_50)
echo inv_w2_c50_ps = $&inv_w2_c50_ps
echo "2,50,$&inv_w2_c50_ps" >> delay_inv.csv
meas tran tf_i4_5 trig v(in_i4_5) val=half rise=1 targ v(o_i4_5) val=half fall=1
meas tran tr_i4_5 trig v(in_i4_5) val=half fall=1 targ v(o_i4_5) val=half rise=1
let inv_w4_c5_ps = 0.5e12 * (tf_i4_5 + tr_i4_5)
echo inv_w4_c5_ps = $&inv_w4_c5_ps
echo "4,5,$&inv_w4_c5_ps" >> delay_inv.csv
meas tran tf_i4_10 trig v(in_i4_10) val=half rise=1 targ v(o_i4_10) val=half fall=1
meas tran tr_i4_10 trig v(in_i4_10) val=half fall=1 targ v(o_i4_10) val=half rise=1
let inv_w4_c10_ps = 0.5e12 * (tf_i4_10 + tr_i4_10)
echo inv_w4_c10_ps = $&inv_w4_c10_ps
echo "4,10,$&inv_w4_c10_ps" >> delay_inv.csv
meas tran tf_i4_20 trig v(in_i4_20) val=half rise=1 targ v(o_i4_20) val=half fall=1
meas tran tr_i4_20 trig v(in_i4_20) val=half fall=1 targ v(o_i4_20) val=half rise=1
let inv_w4_c20_ps = 0.5e12 * (tf_i4_20 + tr_i4_20)
echo inv_w4_c20_ps = $&inv_w4_c20_ps
echo "4,20,$&inv_w4_c20_ps" >> delay_inv.csv
meas tran tf_i4_50 trig v(in_i4_50) val=half rise=1 targ v(o_i4_50) val=half fall=1
meas tran tr_i4_50 trig v(in_i4_50) val=half fall=1 targ v(o_i4_50) val=half rise=1
let inv_w4_c50_ps = 0.5e12 * (tf_i4_50 + tr_i4_50)
echo inv_w4_c50_ps = $&inv_w4_c50_ps
echo "4,50,$&inv_w4_c50_ps" >> delay_inv.csv
meas tran tf_g1_10 trig v(in_g1_10) val=half rise=1 targ v(o_g1_10) val=half fall=1
meas tran tr_g1_10 trig v(in_g1_10) val=half fall=1 targ v(o_g1_10) val=half rise=1
let gro_w1_c10_ps = 0.5e12 * (tf_g1_10 + tr_g1_10)
echo gro_w1_c10_ps = $&gro_w1_c10_ps
echo "1,10,$&gro_w1_c10_ps" >> delay_gro.csv
meas tran tf_g1_15 trig v(in_g1_15) val=half rise=1 targ v(o_g1_15) val=half fall=1
meas tran tr_g1_15 trig v(in_g1_15) val=half fall=1 targ v(o_g1_15) val=half rise=1
let gro_w1_c15_ps = 0.5e12 * (tf_g1_15 + tr_g1_15)
echo gro_w1_c15_ps = $&gro_w1_c15_ps
echo "1,15,$&gro_w1_c15_ps" >> delay_gro.csv
meas tran tf_g1_25 trig v(in_g1_25) val=half rise=1 targ v(o_g1_25) val=half fall=1
meas tran tr_g1_25 trig v(in_g1_25) val=half fall=1 targ v(o_g1_25) val=half rise=1
let gro_w1_c25_ps = 0.5e12 * (tf_g1_25 + tr_g1_25)
echo gro_w1_c25_ps = $&gro_w1_c25_ps
echo "1,25,$&gro_w1_c25_ps" >> delay_gro.csv
meas tran tf_g2_10 trig v(in_g2_10) val=half rise=1 targ v(o_g2_10) val=half fall=1
meas tran tr_g2_10 trig v(in_g2_10) val=half fall=1 targ v(o_g2_10) val=half rise=1
let gro_w2_c10_ps = 0.5e12 * (tf_g2_10 + tr_g2_10)
echo gro_w2_c10_ps = $&gro_w2_c10_ps
echo "2,10,$&gro_w2_c10_ps" >> delay_gro.csv
meas tran tf_g2_15 trig v(in_g2_15) val=half rise=1 targ v(o_g2_15) val=half fall=1
meas tran tr_g2_15 trig v(in_g2_15) val=half fall=1 targ v(o_g2_15) val=half rise=1
let gro_w2_c15_ps = 0.5e12 * (tf_g2_15 + tr_g2_15)
echo gro_w2_c15_ps = $&gro_w2_c15_ps
echo "2,15,$&gro_w2_c15_ps" >> delay_gro.csv
meas tran tf_g2_25 trig v(in_g2_25) val=half rise=1 targ v(o_g2_25) val=half fall=1
meas tran tr_g2_25 trig v(in_g2_25) val=half fall=1 targ v(o_g2_25) val=half rise=1
let gro_w2_c25_ps = 0.5e12 * (tf_g2_25 + tr_g2_25)
echo gro_w2_c25_ps = $&gro_w2_c25_ps
echo "2,25,$&gro_w2_c25_ps" >> delay_gro.csv
meas tran tf_g3_10 trig v(in_g3_10) val=half rise=1 targ v(o_g3_10) val=half fall=1
meas tran tr_g3_10 trig v(in_g3_10) val=half fall=1 targ v(o_g3_10) val=half rise=1
let gro_w3_c10_ps = 0.5e12 * (tf_g3_10 + tr_g3_10)
echo gro_w3_c10_ps = $&gro_w3_c10_ps
echo "3,10,$&gro_w3_c10_ps" >> delay_gro.csv
meas tran tf_g3_15 trig v(in_g3_15) val=half rise=1 targ v(o_g3_15) val=half fall=1
meas tran tr_g3_15 trig v(in_g3_15) val=half fall=1 targ v(o_g3_15) val=half rise=1
let gro_w3_c15_ps = 0.5e12 * (tf_g3_15 + tr_g3_15)
echo gro_w3_c15_ps = $&gro_w3_c15_ps
echo "3,15,$&gro_w3_c15_ps" >> delay_gro.csv
meas tran tf_g3_25 trig v(in_g3_25) val=half rise=1 targ v(o_g3_25) val=half fall=1
meas tran tr_g3_25 trig v(in_g3_25) val=half fall=1 targ v(o_g3_25) val=half rise=1
let gro_w3_c25_ps = 0.5e12 * (tf_g3_25 + tr_g3_25)
echo gro_w3_c25_ps = $&gro_w3_c25_ps
echo "3,25,$&gro_w3_c25_ps" >> delay_gro.csv
.endc
.end
