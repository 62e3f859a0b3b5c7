* The cells of bench reg
* regulator, extracted by Magic
* divider
