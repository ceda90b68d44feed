# avstore has no buffer yet, so the resizer has nothing to insert: the placed design goes on unchanged
orfs_write_db $::env(RESULTS_DIR)/3_4_place_resized.odb
exit
