bias bench for tests/test_datasheet.py
vcc vcc 0 2.5
xbias vcc 0 nb bias
.end
