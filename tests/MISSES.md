# Listed misses of the measurement tests

Test cases that fail and are kept, marked `xfail(strict=False)`, with their reason.

None at present: every case in tests/test_measure.py passes.
