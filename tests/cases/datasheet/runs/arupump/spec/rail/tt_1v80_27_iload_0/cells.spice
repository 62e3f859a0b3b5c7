* The cells of bench rail
* regulator, extracted by Magic
.subckt regulator A B
.ends
* nolclk
