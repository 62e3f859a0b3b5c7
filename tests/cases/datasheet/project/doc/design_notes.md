# Design notes

## Regulator

The tail sets gm1 (a test line).
