* LEIRA-DRIVE, the whole driver
.subckt leira_drive VCC VSS INP INN OUTP OUTN XCP XCN ISWING IREF
xin VCC VSS INP INN IOUTP IOUTN VBN input_stage
xmid VCC VSS IOUTP IOUTN MOUTP MOUTN VBN NB VCAS MFP MFN mid_limiter
xxs VCC VSS XCP XCN MOUTP MOUTN VBN VCAS xshift_pair
xservo VCC VSS MFP MFN IOUTP IOUTN VBN offset_servo
xout VCC VSS MOUTP MOUTN OUTP OUTN VBT ISWING NB VBN output_stage
xbias VCC VSS IREF ISWING NB NB VBN VBN VCAS VBT VCC bias_cell
.ends leira_drive
