* The cells of bench overdrive
* sutarc_core, extracted by the project
* sutarc_core
