read_liberty $::env(ZELIGN_LIBERTY)
read_verilog $::env(ZELIGN_VERILOG)
link_design $::env(ZELIGN_TOP)
read_spef $::env(ZELIGN_SPEF)
report_parasitic_annotation -report_unannotated
