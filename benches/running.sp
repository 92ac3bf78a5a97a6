* the carrier guard and the limiter's late edge block start as after a running carrier, so that the cells
* start with the carrier at t = 0 as they did before the guard; included after macro.sp
.ic v(xcore.xguard.idle)=0 v(xcore.xlimiter.xoutput.quiet)=0 v(xcore.xlimiter.xoutput.block)=0
