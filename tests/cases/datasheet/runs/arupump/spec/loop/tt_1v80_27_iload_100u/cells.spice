* The cells of bench loop
* regulator, extracted by Magic
.subckt regulator A B
.ends
* nolclk
