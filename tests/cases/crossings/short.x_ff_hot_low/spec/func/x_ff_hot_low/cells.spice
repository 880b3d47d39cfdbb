* The cells of bench func
* sutarc_core, extracted by the project
* sutarc_core
