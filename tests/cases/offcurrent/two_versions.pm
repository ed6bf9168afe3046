* two models that declare different versions
.model nmos_rvt bsimcmg_va type = 1
+version = 107             bulkmod = 1
.model pmos_rvt bsimcmg_va type = -1
+version = 110             bulkmod = 1
