# sc16_dpand2_1, each internal node beside its complement, which falls
# whenever it does not

pair A_T A_F
pair B_T B_F
pair X_T X_F

pair dx_t dx_f

pair n1 m1
pair n0 m0

single E xfoot
