.subckt quad inp inn ck sa rst ibias idacp_hi idacn_hi idacp_mid idacn_mid idacp_lo idacn_lo idacp_err idacn_err
+ t_hi t_mid t_lo t_err vdd vss

* hi channel
xinteg_hi inp inn intp_hi intn_hi ck rst idacp_hi idacn_hi ibias vdd vss integ
xlatch_hi intp_hi intn_hi outp_hi outn_hi sa vdd vss strongarm
xhold_hi outn_hi outp_hi t_hi t_hi_b vdd vss srlatch

* mid channel
xinteg_mid inp inn intp_mid intn_mid ck rst idacp_mid idacn_mid ibias vdd vss integ
xlatch_mid intp_mid intn_mid outp_mid outn_mid sa vdd vss strongarm
xhold_mid outn_mid outp_mid t_mid t_mid_b vdd vss srlatch

* lo channel
xinteg_lo inp inn intp_lo intn_lo ck rst idacp_lo idacn_lo ibias vdd vss integ
xlatch_lo intp_lo intn_lo outp_lo outn_lo sa vdd vss strongarm
xhold_lo outn_lo outp_lo t_lo t_lo_b vdd vss srlatch

* err channel
xinteg_err inp inn intp_err intn_err ck rst idacp_err idacn_err ibias vdd vss integ
xlatch_err intp_err intn_err outp_err outn_err sa vdd vss strongarm
xhold_err outn_err outp_err t_err t_err_b vdd vss srlatch
.ends quad
