* The cells of bench sp_lo
* sutarc_core, extracted by the project
* sutarc_core
