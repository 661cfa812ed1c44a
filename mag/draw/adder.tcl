# Network of the dual-rail adder, drawn by tech/magic/dualrail.tcl for
# sc16_dpfa_1 and sc16_dpdly_1

# li1 lines of the inputs, on the pin grid; EC and ES share the top level,
# EC over the carry block and ES over the sum block
array set input_level {
    B_T 1.87  B_F 2.21  A_T 2.55  A_F 2.89  CI_T 3.23  CI_F 3.57  EC 3.91  ES 3.91
}
set data_inputs {A_T A_F B_T B_F CI_T CI_F}
set local_inputs {EC ES}

# The B and CI rails swap levels between the blocks, so that each rail of
# a pair lies next to both rails of its neighbouring pair for the same
# length and the input energy does not depend on which of them rise
# together. The first rail of a pair jumps over the second on met1, the
# second steps on li1.
set twisted {{B_T B_F} {CI_T CI_F}}
set twist_block 1

# The sum block. Its feet share the VGND region on the axis. The partners
# sp0 and sp1 cross the axis on N2 and N1, each reaching its pfets by a
# link from its nfet contacts, and sfoot crosses on P. A node on P reaches
# its pfet by a drop from the track, and a node on N2 by a riser anywhere
# along it. The precharge pfets of sc1 and ds_t share the keeper's island.
set blocks {}
lappend blocks {
    name sum
    half 6.18
    nfet {
        {0.65 scnmos {{d VGND c} {g ES} {d sfoot c} {g CI_T} {d sc1 c} {g B_T} {d sp0 c} {g A_T}
                      {d ds_t c} {g A_F} {d sp1 c} {g B_F} {d sc1 c}}}
    }
    gaps {}
    pfet {
        {scpmos 0.42 0.15 ES {sp0 1.44 VPWR 1.92 sp1 2.40}}
    }
    tracks {sfoot P sp0 N1 sp1 N2 sc1 P ds_t N1}
    dummies {}
    extend {sp0 1.635}
    group {node ds_t out S_T signal ES supply 3.39 before sc1 pin_y 0.85}
}

# The carry block. The partners cm and dm cross the axis on N2 and N1, and
# cfoot on P. The second island joins cc1 and dc0 from its two ends, and the
# gate tied to VGND is the off device of dc0. cc1 runs on P with a link from
# each nfet contact, so dc0 carries a link at each of its contacts too, one
# of them ending under the pfet row, to match it.
lappend blocks {
    name carry
    half 8.08
    nfet {
        {0.65 scnmos {{d VGND c} {g EC} {d cfoot c} {g CI_T} {d cc1 c} {g B_F} {d cm c} {g A_T}
                      {d dco_t c} {g A_F} {d dm c} {g B_T} {d dc0 c} {g VGND} {d VGND c}}}
        {0.65 scnmos {{d cc1 c} {g B_T} {d cx1 c} {g A_T} {d dco_t c} {g A_F} {d cx1 c} {g B_F} {d dc0 c}}}
    }
    gaps {0.27}
    pfet {
        {scpmos 0.42 0.15 EC {cm 1.44 VPWR 1.92 dm 2.40}}
        {scpmos 0.42 0.15 EC {dc0 2.97 VPWR 3.40 cc1 3.83}}
    }
    tracks {cfoot P cm N1 dm N2 cc1 P dco_t N1 dc0 N2 cx1 P}
    dummies {dc0 5.775}
    extend {cm 1.635}
    group {node dco_t out CO_T signal EC supply 5.29 before cx1 pin_y 1.19}
}

# the false-rail name of every net on the right half
set mirror {
    A_T A_F A_F A_T B_T B_F B_F B_T CI_T CI_F CI_F CI_T
    CO_T CO_F CO_F CO_T S_T S_F S_F S_T
    dco_t dco_f dco_f dco_t ds_t ds_f ds_f ds_t
    cx1 cx0 cx0 cx1 cc1 cc0 cc0 cc1 sc1 sc0 sc0 sc1 dc0 dc1 dc1 dc0
}
