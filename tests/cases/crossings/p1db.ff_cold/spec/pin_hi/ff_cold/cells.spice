* The cells of bench pin_hi
* sutarc_core, extracted by the project
* sutarc_core
