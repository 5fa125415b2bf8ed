band below {leaves xm1 xm2} above {caps {xc* 1}}
