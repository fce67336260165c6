# Ferry-TXclock routed block parasitics

# Extract the routed wires with the kit's rules
read_db $::env(FERRY_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FERRY_RCX_RULES)
write_spef $::env(FERRY_SPEF)
