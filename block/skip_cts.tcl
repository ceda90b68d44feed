# avstore has no clock buffer yet, so the placed design goes on to routing unchanged
orfs_write_db $::env(RESULTS_DIR)/4_1_cts.odb
orfs_write_sdc $::env(RESULTS_DIR)/4_cts.sdc
exit
