.subckt quad inp inn ck sa rst ibias iunit_hi iunit_mid iunit_lo iunit_err hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 err0 err1 err2 err3 err4 err5 err6 err7 err8 t_hi t_mid t_lo t_err vdd vss
xhi inp inn ck sa rst ibias iunit_hi hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 t_hi t_hi_b vdd vss slicer
xmid inp inn ck sa rst ibias iunit_mid mid0 mid1 mid2 mid3 mid4 mid5 mid6 mid7 mid8 t_mid t_mid_b vdd vss slicer
xlo inp inn ck sa rst ibias iunit_lo lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 t_lo t_lo_b vdd vss slicer
xerr inp inn ck sa rst ibias iunit_err err0 err1 err2 err3 err4 err5 err6 err7 err8 t_err t_err_b vdd vss slicer
.ends quad
