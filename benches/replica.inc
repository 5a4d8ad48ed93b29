* switch turn-on level replica

* drain 10 mV above the source, which sits at the hold common mode
vreplica_source replica_source 0 0.25
vreplica_drain replica_drain replica_source 0.01
vreplica_gate replica_gate 0 0.6
xreplica replica_drain replica_gate replica_source 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
