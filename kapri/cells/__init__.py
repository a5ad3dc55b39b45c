CELLS = ("kapri_c2_1", "kapri_mc2_1", "kapri_isinv_1", "kapri_hqlat_1")
