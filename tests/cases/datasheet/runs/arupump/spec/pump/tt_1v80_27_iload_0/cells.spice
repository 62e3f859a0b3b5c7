* The cells of bench pump
* nolclk
* pump
