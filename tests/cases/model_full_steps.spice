* time points of the model_full read, written by benches/model/vectors.py, do not edit
vsteps steps 0 pwl(
+ 29.500n 0m 29.600n 1m 29.700n 0m 29.800n 1m 29.900n 0m 30.000n 1m 30.100n 0m 30.200n 1m
+ 30.300n 0m 30.400n 1m 30.500n 0m 30.600n 1m 30.700n 0m 30.800n 1m 30.900n 0m 31.000n 1m
+ 31.100n 0m 31.200n 1m 31.300n 0m 31.400n 1m 31.500n 0m 31.600n 1m 31.700n 0m 31.800n 1m
+ 31.900n 0m 32.000n 1m 32.100n 0m 32.200n 1m 32.300n 0m 32.400n 1m 32.500n 0m 32.600n 1m
+ 32.700n 0m 32.800n 1m 32.900n 0m 33.000n 1m 39.500n 0m 39.600n 1m 39.700n 0m 39.800n 1m
+ 39.900n 0m 40.000n 1m 40.100n 0m 40.200n 1m 40.300n 0m 40.400n 1m 40.500n 0m 40.600n 1m
+ 40.700n 0m 40.800n 1m 40.900n 0m 41.000n 1m 41.100n 0m 41.200n 1m 41.300n 0m 41.400n 1m
+ 41.500n 0m 41.600n 1m 41.700n 0m 41.800n 1m 41.900n 0m 42.000n 1m 42.100n 0m 42.200n 1m
+ 42.300n 0m 42.400n 1m 42.500n 0m 42.600n 1m 42.700n 0m 42.800n 1m 42.900n 0m 43.000n 1m
+ 49.500n 0m 49.600n 1m 49.700n 0m 49.800n 1m 49.900n 0m 50.000n 1m 50.100n 0m 50.200n 1m
+ 50.300n 0m 50.400n 1m 50.500n 0m 50.600n 1m 50.700n 0m 50.800n 1m 50.900n 0m 51.000n 1m
+ 51.100n 0m 51.200n 1m 51.300n 0m 51.400n 1m 51.500n 0m 51.600n 1m 51.700n 0m 51.800n 1m
+ 51.900n 0m 52.000n 1m 52.100n 0m 52.200n 1m 52.300n 0m 52.400n 1m 52.500n 0m 52.600n 1m
+ 52.700n 0m 52.800n 1m 52.900n 0m 53.000n 1m
+ )
rsteps steps 0 1meg
