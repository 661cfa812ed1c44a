# sc16_dpfa_1 on the V3t network (doc/study/dpfa_v3t.cdl), each internal node
# beside the node that falls whenever it does not

pair A_T A_F
pair B_T B_F
pair CI_T CI_F
pair CO_T CO_F
pair S_T S_F

pair dco_t dco_f
pair ds_t ds_f

pair cx1 cx0
pair cc1 dc1
pair cc0 dc0
pair cm dm
pair sc1 sc0
pair sp0 sp1

single EC ES cfoot sfoot
