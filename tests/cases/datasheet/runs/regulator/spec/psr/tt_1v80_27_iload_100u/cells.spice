* The cells of bench psr
* regulator, extracted by Magic
* divider
