* The cells of bench bpd_loop
* sutarc_core, extracted by the project
* sutarc_core
