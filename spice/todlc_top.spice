* ------------------------------------------------------------------------------------------------
* todlc_top.spice   Whole PLL on transistors
* ------------------------------------------------------------------------------------------------
* The control inputs are ports until the logic is placed above this level.
.subckt todlc_top VDD VSS REF EN CPEN CHEN PRESET HOLD HALF B0 B1 B2 B3 ICP0 ICP1 ICP2 CKO CKOB CKL

* ------------------------------------------------------------------------------------------------
* Bias and logic clock
* ------------------------------------------------------------------------------------------------
xbias   VDD VSS EN VCM IBCP IBVCO IBDIV1 IBDIV2 IBOUT                 todlc_bias
xrefdiv VDD VSS REF CKL                                               todlc_refdiv4

* ------------------------------------------------------------------------------------------------
* Detector, pump and filter
* ------------------------------------------------------------------------------------------------
xpfd VDD VSS REF DIV CHEN UP UPB DN DNB CH CHB                        todlc_pfd
xcp  VDD VSS CPEN UP UPB DN DNB CH CHB ICP0 ICP1 ICP2 IBCP VCM CPO CPOB todlc_cp
xlf  VSS CPO CPOB VCM PRESET                                          todlc_lf

* ------------------------------------------------------------------------------------------------
* Oscillator and dividers
* ------------------------------------------------------------------------------------------------
xvco  VDD VSS EN B0 B1 B2 B3 CPO CPOB VCM IBVCO V5P V5N               todlc_vco
xdiv1 VDD VSS V5P V5N IBDIV1 V2P V2N                                  todlc_cmldiv
xdiv2 VDD VSS V2P V2N IBDIV2 V1P V1N                                  todlc_cmldiv
xdiv8 VDD VSS V1P V1N HOLD DIV                                        todlc_tspcdiv8

* ------------------------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------------------------
xout VDD VSS V5P V5N V2P V2N HALF IBOUT CKO CKOB                      todlc_outbuf
.ends todlc_top
