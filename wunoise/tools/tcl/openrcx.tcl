# OpenRCX on a routed design (run by `openroad -exit`): the platform's RC rules, coupling
# capacitances kept as two-node *CAP lines (-coupling_threshold in fF), one SPEF written.
# WUNOISE_ODB: the final odb; WUNOISE_RULES: rcx_patterns.rules; WUNOISE_SPEF: the output.
read_db $::env(WUNOISE_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(WUNOISE_RULES) -cc_model 12 -max_res 0 -coupling_threshold 0.1
write_spef $::env(WUNOISE_SPEF)
puts "wunoise: wrote $::env(WUNOISE_SPEF)"
