* ---------------------------------------------------------------------------
* benches/refrows.sp  reference word-line drivers and rows of the vref benches
* ---------------------------------------------------------------------------
* Included by benches/vref.sp and benches/vreftap.sp, which drive refe_in
* and a3. The row decoder's own reference driver, ns_refdriver of
* ns_rowdec.sp, fed from VREF.
XDRE  refe_in  refe vdd 0 ns_inv wn=0.6u wp=0.9u $ the timing block's REFE stage
XA3   a3       a3b  vdd 0 ns_inv                 $ the decoder's address complement

XDA refe a3  rwla vref vdd 0 ns_refdriver
XDB refe a3b rwlb vref vdd 0 ns_refdriver

* Reference rows, eight cells each, bitlines held at VDD
XRA0 vdd vdd rwla vdd 0 ns_refcell
XRA1 vdd vdd rwla vdd 0 ns_refcell
XRA2 vdd vdd rwla vdd 0 ns_refcell
XRA3 vdd vdd rwla vdd 0 ns_refcell
XRA4 vdd vdd rwla vdd 0 ns_refcell
XRA5 vdd vdd rwla vdd 0 ns_refcell
XRA6 vdd vdd rwla vdd 0 ns_refcell
XRA7 vdd vdd rwla vdd 0 ns_refcell
XRB0 vdd vdd rwlb vdd 0 ns_refcell
XRB1 vdd vdd rwlb vdd 0 ns_refcell
XRB2 vdd vdd rwlb vdd 0 ns_refcell
XRB3 vdd vdd rwlb vdd 0 ns_refcell
XRB4 vdd vdd rwlb vdd 0 ns_refcell
XRB5 vdd vdd rwlb vdd 0 ns_refcell
XRB6 vdd vdd rwlb vdd 0 ns_refcell
XRB7 vdd vdd rwlb vdd 0 ns_refcell

* Wire loads
XWA rwla 0 cparasitic c=10f $ one row of eight columns and the run from the driver
XWB rwlb 0 cparasitic c=10f
