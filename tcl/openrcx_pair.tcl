read_lef $::env(ZELIGN_LEF)
read_def $::env(ZELIGN_DEF)
extract_parasitics -ext_model_file $::env(ZELIGN_RULES)
write_spef $::env(ZELIGN_SPEF)
