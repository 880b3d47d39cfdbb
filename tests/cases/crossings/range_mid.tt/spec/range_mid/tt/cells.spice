* The cells of bench range_mid
* sutarc_core, extracted by the project
* sutarc_core
