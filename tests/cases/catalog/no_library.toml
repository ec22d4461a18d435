# sign-off configuration without a library list, for tests/test_catalog.py
[[cell]]
name = "ota_core"
layout = ""
