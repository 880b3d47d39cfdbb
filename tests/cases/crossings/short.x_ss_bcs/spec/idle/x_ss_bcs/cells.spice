* The cells of bench idle
* sutarc_core, extracted by the project
* sutarc_core
