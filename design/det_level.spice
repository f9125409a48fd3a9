* DETECTOR OUTPUT LEVEL
* DOUT and DREF sit this far below VDD at code 000 (design/det.sp at tt), where a
* design bench stands in for the detector.
.param det_drop=0.32
