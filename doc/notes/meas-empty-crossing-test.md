# A crossing test that passed on an empty result

## What happened

The test of a sample lying exactly at the threshold compared the crossings with
`np.allclose(result, [1.0])`. A changed comparison (`>` for `>=`) found no crossing, and
the test still passed, because numpy broadcasts the empty array against the single
expected value.

## Fix

Crossing tests compare exact lists or use `pytest.approx`, which checks the length. The
changed comparison now fails the test. We ran the other measurement tests against
single-line changes of the code (a swapped edge, sign, index or factor) in a scratch
copy, and each change fails at least one test.
