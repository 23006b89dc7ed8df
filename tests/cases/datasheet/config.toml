# Configuration of a made-up reference for tests/test_datasheet_table.py
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "hf_rejection"
figure = "psrr.psrr_10m_db"
min = 20
unit = "dB"
stretch = true
about = "Rejection at 10 MHz"
