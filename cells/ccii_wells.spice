* ccii well junctions

* junctions of the drawn wells
* Magic extracts no well junction, so every bench that holds the conveyor, schematic or extracted,
* places this cell beside it. Two p-well islands on Y (MR, M1, MRS) and one on XF (M2) sit in one
* deep n-well on VDD, with the areas and perimeters of the layout.
.subckt ccii_wells VDD VSS Y XF
xy Y VDD pitcap_pw2dn_rs0 area=2988.0 perim=424.1
xxf XF VDD pitcap_pw2dn_rs0 area=1702.8 perim=237.0
xdnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=5360.8 perim=608.2
.ends

* p-well to deep n-well junction, anode on the p-well, area in um2 and perim in um
* Copied from the kit's sky130_fd_pr__model__parasitic__diode_pw2dn (combined models) with rs = 0,
* because its fixed rs of 900e-12 makes microamps of false current in a transient. The kit's
* corner parameters sw_pw_dnw_cj and sw_func_pw_dnw_cj are kept, so the copy follows the corner.
.subckt pitcap_pw2dn_rs0 a c area=1 perim=1
d0 a c pitcap_pw2dn_rs0_junction area={area} pj={perim}
.model pitcap_pw2dn_rs0_junction d
+ level = 3
+ tlevc = 1
+ area = 1e12
+ cj = {sw_pw_dnw_cj*1e-12}
+ mj = 0.33982
+ pb = 0.58758
+ cjsw = {3.743e-010*1e-6*sw_func_pw_dnw_cj}
+ mjsw = 0.23357
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
+ js = 1.4693e-017
+ jsw = 7.41e-018
+ n = 1.0791
+ rs = 0
+ ik = {2.08e-009/1e-12}
+ ikr = {0/1e-12}
+ bv = {16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv = 0.00106
+ trs = 0
+ eg = 1.17
+ xti = 3.0
+ tref = 30
+ tcv = 0
+ gap1 = 0.000473
+ gap2 = 1110
+ ttt1 = 0
+ ttt2 = 0
+ tm1 = 0
+ tm2 = 0
+ lm = 0
+ lp = 0
+ wm = 0
+ wp = 0
+ xm = 0
+ xoi = 10000
+ xom = 10000
+ xp = 0
+ xw = 0
.ends
