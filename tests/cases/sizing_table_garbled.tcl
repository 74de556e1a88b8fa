set ::gilbert_devices {
    processes {tt ss ff}
    nfet_01v8 {tt {27 {0.15 {2 {k 3e-4 n {1.5 1.5
