* LEIRA-DRIVE-HV, the driver with its cascoded output stage on a second supply
* The variant's back-terminations return to VBTH inside its output stage, so the bias cell's
* VBT sink has no use here and VBTON on VSS turns it and its feeds off
.subckt leira_drive_hv VCC VCCO VSS INP INN OUTP OUTN XCP XCN ISWING IREF
xin VCC VSS INP INN IOUTP IOUTN VBN input_stage
xmid VCC VSS IOUTP IOUTN MOUTP MOUTN VBN NB VCAS MFP MFN mid_limiter
xxs VCC VSS XCP XCN MOUTP MOUTN VBN VCAS xshift_pair
xservo VCC VSS MFP MFN IOUTP IOUTN VBN offset_servo
xout VCC VCCO VSS MOUTP MOUTN OUTP OUTN ISWING NB VBN output_stage_hv
xbias VCC VSS IREF ISWING NB NB VBN VBN VCAS VBT VSS bias_cell
.ends leira_drive_hv
