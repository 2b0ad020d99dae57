* time points of the model_economy read, written by benches/model/vectors.py, do not edit
vsteps steps 0 pwl(
+ 79.500n 0m 79.600n 1m 79.700n 0m 79.800n 1m 79.900n 0m 80.000n 1m 80.100n 0m 80.200n 1m
+ 80.300n 0m 80.400n 1m 80.500n 0m 80.600n 1m 80.700n 0m 80.800n 1m 80.900n 0m 81.000n 1m
+ 81.100n 0m 81.200n 1m 81.300n 0m 81.400n 1m 81.500n 0m 81.600n 1m 81.700n 0m 81.800n 1m
+ 81.900n 0m 82.000n 1m 82.100n 0m 82.200n 1m 82.300n 0m 82.400n 1m 82.500n 0m 82.600n 1m
+ 82.700n 0m 82.800n 1m 82.900n 0m 83.000n 1m 83.100n 0m 83.200n 1m 83.300n 0m 83.400n 1m
+ 83.500n 0m 83.600n 1m 83.700n 0m 83.800n 1m 83.900n 0m 84.000n 1m 84.100n 0m 84.200n 1m
+ 84.300n 0m 84.400n 1m 84.500n 0m 84.600n 1m 84.700n 0m 84.800n 1m 84.900n 0m 85.000n 1m
+ 85.100n 0m 85.200n 1m 85.300n 0m 85.400n 1m 85.500n 0m 85.600n 1m 85.700n 0m 85.800n 1m
+ 85.900n 0m 86.000n 1m 86.100n 0m 86.200n 1m 86.300n 0m 86.400n 1m 86.500n 0m 86.600n 1m
+ 86.700n 0m 86.800n 1m 86.900n 0m 87.000n 1m 119.500n 0m 119.600n 1m 119.700n 0m 119.800n 1m
+ 119.900n 0m 120.000n 1m 120.100n 0m 120.200n 1m 120.300n 0m 120.400n 1m 120.500n 0m 120.600n 1m
+ 120.700n 0m 120.800n 1m 120.900n 0m 121.000n 1m 121.100n 0m 121.200n 1m 121.300n 0m 121.400n 1m
+ 121.500n 0m 121.600n 1m 121.700n 0m 121.800n 1m 121.900n 0m 122.000n 1m 122.100n 0m 122.200n 1m
+ 122.300n 0m 122.400n 1m 122.500n 0m 122.600n 1m 122.700n 0m 122.800n 1m 122.900n 0m 123.000n 1m
+ 123.100n 0m 123.200n 1m 123.300n 0m 123.400n 1m 123.500n 0m 123.600n 1m 123.700n 0m 123.800n 1m
+ 123.900n 0m 124.000n 1m 124.100n 0m 124.200n 1m 124.300n 0m 124.400n 1m 124.500n 0m 124.600n 1m
+ 124.700n 0m 124.800n 1m 124.900n 0m 125.000n 1m 125.100n 0m 125.200n 1m 125.300n 0m 125.400n 1m
+ 125.500n 0m 125.600n 1m 125.700n 0m 125.800n 1m 125.900n 0m 126.000n 1m 126.100n 0m 126.200n 1m
+ 126.300n 0m 126.400n 1m 126.500n 0m 126.600n 1m 126.700n 0m 126.800n 1m 126.900n 0m 127.000n 1m
+ 159.500n 0m 159.600n 1m 159.700n 0m 159.800n 1m 159.900n 0m 160.000n 1m 160.100n 0m 160.200n 1m
+ 160.300n 0m 160.400n 1m 160.500n 0m 160.600n 1m 160.700n 0m 160.800n 1m 160.900n 0m 161.000n 1m
+ 161.100n 0m 161.200n 1m 161.300n 0m 161.400n 1m 161.500n 0m 161.600n 1m 161.700n 0m 161.800n 1m
+ 161.900n 0m 162.000n 1m 162.100n 0m 162.200n 1m 162.300n 0m 162.400n 1m 162.500n 0m 162.600n 1m
+ 162.700n 0m 162.800n 1m 162.900n 0m 163.000n 1m 163.100n 0m 163.200n 1m 163.300n 0m 163.400n 1m
+ 163.500n 0m 163.600n 1m 163.700n 0m 163.800n 1m 163.900n 0m 164.000n 1m 164.100n 0m 164.200n 1m
+ 164.300n 0m 164.400n 1m 164.500n 0m 164.600n 1m 164.700n 0m 164.800n 1m 164.900n 0m 165.000n 1m
+ 165.100n 0m 165.200n 1m 165.300n 0m 165.400n 1m 165.500n 0m 165.600n 1m 165.700n 0m 165.800n 1m
+ 165.900n 0m 166.000n 1m 166.100n 0m 166.200n 1m 166.300n 0m 166.400n 1m 166.500n 0m 166.600n 1m
+ 166.700n 0m 166.800n 1m 166.900n 0m 167.000n 1m
+ )
rsteps steps 0 1meg
