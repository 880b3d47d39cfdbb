.subckt choke VDD D fa=1.7e9
XL VDD D ind_q10 l=6n fa=fa                                      ; 15 ohm at 0.4 GHz, 1.5 ohm DC, the output ladder's shunt inductance
.ends choke
