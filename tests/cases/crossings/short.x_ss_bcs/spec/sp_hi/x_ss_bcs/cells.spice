* The cells of bench sp_hi
* sutarc_core, extracted by the project
* sutarc_core
