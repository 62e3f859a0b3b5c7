"""arupump: regulated 2.5 V charge-pump supply, SKY130.

Python side of the IP: waveform readers (waves), the measures of the
whole-circuit benches (measure) and the post-processing CLI the benches
call (post: ``python -m arupump.post BENCH [--dir DIR]``).
"""
