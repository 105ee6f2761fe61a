density_fill -rules $::env(FILL_CONFIG) -area [ord::get_die_area]
orfs_write_db $::env(RESULTS_DIR)/6_1_fill.odb
