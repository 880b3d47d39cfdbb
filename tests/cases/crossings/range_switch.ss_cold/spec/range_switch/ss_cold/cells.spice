* The cells of bench range_switch
* sutarc_core, extracted by the project
* sutarc_core
