# sign-off configuration cut off in the cells list, for tests/test_catalog.py
[library]
cells = ["input_pair", ,
