* the chain of tests/test_datasheet.py
.subckt chain VCC VSS IN OUT
xbias VCC VSS NB bias
xamp VCC VSS IN OUT NB amp
.ends chain
