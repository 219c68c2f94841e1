chain bench for tests/test_datasheet.py
.include $ROOT/tests/cases/datasheet/chain.spice
vcc vcc 0 2.5
xdut vcc 0 in out chain
.end
