* Stand-in for sc16_dpand2_1 with known charges, for the energy bench's hand calculation
*
* As the stand-in adder: while E is high, VPWR charges CSTORE (100 fF), and
* while E is low it is emptied to VGND, so VPWR gives C VDD^2 = 324 fJ in
* every cycle at 1.8 V. A_T carries 20 fF more than any other input, which
* costs its driver 36 fC and 64.8 fJ in every cycle where A is 1 (half of
* the cycles). X_T and X_F are ideal functions of the input rails.

.subckt sc16_dpand2_1 A_T A_F B_T B_F E X_T X_F VGND VNB VPB VPWR
SCHARGE VPWR store E VGND charge
SEMPTY store VGND VGND E empty
CSTORE store VGND 100f
CA_T A_T VGND 20f
.model charge sw vt=1.2 vh=0.1 ron=10 roff=1e15
.model empty sw vt=-0.6 vh=0.1 ron=10 roff=1e15

BX_T X_T VGND V = v(E) * pow((v(A_T) + v(A_F)) * (v(B_T) + v(B_F)) / pow(v(VPWR), 2), 2)
+ * v(A_T) * v(B_T) / pow(v(VPWR), 2)
BX_F X_F VGND V = v(E) * pow((v(A_T) + v(A_F)) * (v(B_T) + v(B_F)) / pow(v(VPWR), 2), 2)
+ * (v(A_F) * (v(B_T) + v(B_F)) + v(A_T) * v(B_F)) / pow(v(VPWR), 2)
.ends sc16_dpand2_1
