divratio: output divider's ratio, one mismatch sample
* vout held at 2.0 V, pd low; ratio_err_pct is the error of fb/vout against one half, in per
* cent of the ratio (0.1 % moves the regulated output by 2 mV).

vout  vout  0  2.0
vpd   pd    0  0
xdiv  vout  fb  pd  0  divider

* a short transient rather than .op, so .meas reads the settled divider
.tran 1n 20n
.meas tran fb_v find v(fb) at=10n
.meas tran ratio_err_pct find par('(v(fb)/v(vout) - 0.5) * 200') at=10n
.end
