No own test is marked as an expected failure.
