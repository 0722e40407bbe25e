* Replica pad load

* off-chip 32 kOhm and tester probe
rext rep 0 {rext}
cprobe rep 0 20p
