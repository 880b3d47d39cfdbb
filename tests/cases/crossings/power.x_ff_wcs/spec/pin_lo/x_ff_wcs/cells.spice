* The cells of bench pin_lo
* sutarc_core, extracted by the project
* sutarc_core
