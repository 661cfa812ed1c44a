* Stand-in for sc16_dpfa_1 with known charges, for the energy bench's hand calculation
*
* While EC is high, VPWR charges CSTORE (100 fF) through SCHARGE, and while EC is low
* SEMPTY empties it to VGND. VPWR therefore gives C VDD = 180 fC and
* C VDD^2 = 324 fJ in every cycle at 1.8 V. The two switches never conduct
* together. A_T carries 20 fF more than any other input, so its driver draws
* 36 fC and 64.8 fJ more in every cycle where A is 1 (half of the cycles).
* The outputs are ideal functions of the input rails, wait for every pair to
* leave the spacer and draw nothing from VPWR.

.subckt sc16_dpfa_1 A_T A_F B_T B_F CI_T CI_F EC ES CO_T CO_F S_T S_F VGND VNB VPB VPWR
SCHARGE VPWR store EC VGND charge
SEMPTY store VGND VGND EC empty
CSTORE store VGND 100f
CA_T A_T VGND 20f
.model charge sw vt=1.2 vh=0.1 ron=10 roff=1e15
.model empty sw vt=-0.6 vh=0.1 ron=10 roff=1e15

BCO_T CO_T VGND V = v(EC) * pow((v(A_T) + v(A_F)) * (v(B_T) + v(B_F)) * (v(CI_T) + v(CI_F)) / pow(v(VPWR), 3), 2)
+ * (v(A_T) * v(B_T) + v(A_T) * v(CI_T) + v(B_T) * v(CI_T) - 2 * v(A_T) * v(B_T) * v(CI_T) / v(VPWR)) / pow(v(VPWR), 2)
BCO_F CO_F VGND V = v(EC) * pow((v(A_T) + v(A_F)) * (v(B_T) + v(B_F)) * (v(CI_T) + v(CI_F)) / pow(v(VPWR), 3), 2)
+ * (v(A_F) * v(B_F) + v(A_F) * v(CI_F) + v(B_F) * v(CI_F) - 2 * v(A_F) * v(B_F) * v(CI_F) / v(VPWR)) / pow(v(VPWR), 2)
BS_T S_T VGND V = v(ES) * pow((v(A_T) + v(A_F)) * (v(B_T) + v(B_F)) * (v(CI_T) + v(CI_F)) / pow(v(VPWR), 3), 2)
+ * (v(A_T) + v(B_T) + v(CI_T) - 2 * (v(A_T) * v(B_T) + v(A_T) * v(CI_T) + v(B_T) * v(CI_T)) / v(VPWR)
+ + 4 * v(A_T) * v(B_T) * v(CI_T) / pow(v(VPWR), 2)) / v(VPWR)
BS_F S_F VGND V = v(ES) * pow((v(A_T) + v(A_F)) * (v(B_T) + v(B_F)) * (v(CI_T) + v(CI_F)) / pow(v(VPWR), 3), 2)
+ * (v(A_F) + v(B_F) + v(CI_F) - 2 * (v(A_F) * v(B_F) + v(A_F) * v(CI_F) + v(B_F) * v(CI_F)) / v(VPWR)
+ + 4 * v(A_F) * v(B_F) * v(CI_F) / pow(v(VPWR), 2)) / v(VPWR)
.ends sc16_dpfa_1
