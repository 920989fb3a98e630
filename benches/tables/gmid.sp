yerlock sizing tables: gm/ID, ID/W and gm/gds against gm/ID for the devices the DCO, DAC and bias use
* ------------------------------------------------------------------------------------------------------------------
* gmid.sp   gm/ID sizing tables of the DCO, DAC and bias devices
* ------------------------------------------------------------------------------------------------------------------

* ---- devices: W = 2 um, one finger, |VDS| = vdd/2 ----------------------------------------------------------------
Vgn gn 0 0
Vdn dn 0 {vdd/2}
Vsp sp 0 {vdd}
Vgp gp 0 {vdd}
Vdp dp 0 {vdd/2}
XA da gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; ring: nfet_01v8_lvt, L = 0.15
XB db gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; ring: nfet_01v8_lvt, L = 0.35
XC dc gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; switches: nfet_01v8, L = 0.15
XD dd gn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; bias and DAC mirrors: nfet_01v8, L = 1
XE de gp sp sp sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; starving pfets: pfet_01v8, L = 0.35
XF df gp sp sp sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; mirrors: pfet_01v8, L = 1
* each drain through its own 0 V sense source
VA dn da 0
VB dn db 0
VC dn dc 0
VD dn dd 0
VE dp de 0
VF dp df 0

* ---- sweeps: |VGS| 0 to vdd in 10 mV steps, then 50 mV higher |VDS| for gds --------------------------------------
.control
set num_threads=1
let vsup = @vsp[dc]
let vh = vsup/2
let vh2 = vsup/2 + 0.05
let vl2 = vsup/2 - 0.05
* nfets: VGS from 0 to vdd; pfets: gate from vdd down to 0 (|VGS| 0 to vdd)
alter vdn dc = $&vh
dc vgn 0 $&vsup 0.01
set p1 = $curplot
alter vdn dc = $&vh2
dc vgn 0 $&vsup 0.01
set p2 = $curplot
alter vdp dc = $&vh
dc vgp $&vsup 0 -0.01
set p3 = $curplot
alter vdp dc = $&vl2
dc vgp $&vsup 0 -0.01
set p4 = $curplot
setplot $p1
foreach dev a b c d
  let id1 = abs({$p1}.v{$dev}#branch)
  let id2 = abs({$p2}.v{$dev}#branch)
  let gm = abs(deriv(id1))
  let gmid = gm/(abs(id1) + 1e-15)
  let idw = id1/2
  let gds = abs(id2 - id1)/0.05 + 1e-15
  let av = gm/gds
  wrdata gmid_{$dev}.txt gmid idw av
  let gmax = vecmax(gmid)
  let imax = vecmax(idw)
  echo "gmid_max_{$dev} = $&gmax"
  echo "idw_max_{$dev} = $&imax"
end
setplot $p3
foreach dev e f
  let id1 = abs({$p3}.v{$dev}#branch)
  let id2 = abs({$p4}.v{$dev}#branch)
  let gm = abs(deriv(id1))
  let gmid = gm/(abs(id1) + 1e-15)
  let idw = id1/2
  let gds = abs(id2 - id1)/0.05 + 1e-15
  let av = gm/gds
  wrdata gmid_{$dev}.txt gmid idw av
  let gmax = vecmax(gmid)
  let imax = vecmax(idw)
  echo "gmid_max_{$dev} = $&gmax"
  echo "idw_max_{$dev} = $&imax"
end
shell mv gmid_a.txt gmid_nfet_01v8_lvt_l0.15.txt
shell mv gmid_b.txt gmid_nfet_01v8_lvt_l0.35.txt
shell mv gmid_c.txt gmid_nfet_01v8_l0.15.txt
shell mv gmid_d.txt gmid_nfet_01v8_l1.txt
shell mv gmid_e.txt gmid_pfet_01v8_l0.35.txt
shell mv gmid_f.txt gmid_pfet_01v8_l1.txt
.endc
.end
