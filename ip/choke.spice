.subckt choke VDD D fa=1.7e9
XL VDD D ind_q10 l=3n fa=fa                                      ; 7.5 ohm at 0.4 GHz, 0.75 ohm DC, the output ladder's shunt inductance
.ends choke
