# sc16_dpfa_1 as drawn: base network, one foot per rail side, mirror pairs

pair A_T A_F
pair B_T B_F
pair CI_T CI_F
pair CO_T CO_F
pair S_T S_F

pair dco_t dco_f
pair ds_t ds_f

pair cfoot_t cfoot_f
pair cc1 cc0
pair cx1 cx0
pair sfoot_t sfoot_f
pair sc1 sc0
pair sp0 sp1

single EC ES cm
