* two models, the second without a version
.model nmos_rvt bsimcmg_va type = 1
+version = 107             bulkmod = 1
+l       = 2.1e-008        nfin    = 1
.model pmos_rvt bsimcmg_va type = -1
*                         general                          *
+bulkmod = 1               l       = 2.1e-008
