* thresholds from parameters, for benches that do not calibrate them
vthl vthl_src 0 {vthl_v}
vthh vthh_src 0 {vthh_v}
