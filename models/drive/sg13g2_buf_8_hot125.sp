* sg13g2_buf_8 drive macromodel at hot125, written by isowave drive sg13g2_buf_8 --corner hot125
* output resistance      249.8 ohm              reflectometry, 50 ohm line
* output capacitance     7.559 fF               reflectometry, 50 ohm line
* branch resistance      3801 ohm, not written  reflectometry, 50 ohm line
* branch capacitance     2.93 fF, at the output reflectometry, 50 ohm line
* capacitance scale      0.7396                 transition fit
* input capacitance      6 fF                   NLDM transient bench, median over the grid, less the Miller part
* stage 1 I-V curves     20                     drive DC bench, current sweeps
* stage 1 Miller         3.067 fF               .ac, gate driven and node held
* stage 1 capacitance    21.4 fF                .ac of the internal node at both input rails, mean
* internal scale         1.134                  transition fit
* stage 2 I-V curves     20                     drive DC bench, current sweeps
* stage 2 Miller         7.745 fF               .ac, gate driven and node held
* lag, input fall        1.717 ps               transition fit on the grid transients
* lag, input rise        0.001 ps               transition fit on the grid transients
.subckt sg13g2_buf_8 X A VDD VSS
* input pin
cin A VSS 6.000056e-15
* first gate: the related pin through a lag
blag VSS gate i = 5.001429493e-01 * (v(A) - v(gate)) + 4.995603838e-01 * abs(v(A) - v(gate))
clag gate VSS 1.000000e-15
rlag gate VSS 1e12
* stage 1 (A to net1): static current, bilinear in gate and node
bstage1 VSS stage1 i = 0
+ + pwl(v(gate), -100,1, 0,1, 0.104399928,0, 100,0) * pwl(v(stage1), -0.107276,0.000416474, 0.287274,0.000378681, 0.526422,0.000340918, 0.685248,0.000297248, 0.803803,0.000244206, 0.902409,0.000178933, 0.993077,9.78757e-05, 1.08521,-4.84354e-06, 1.1879,-0.000137598)
+ + pwl(v(gate), -100,0, 0,0, 0.104399928,1, 0.20879984,0, 100,0) * pwl(v(stage1), -0.106859,0.000308428, 0.305265,0.000279107, 0.54479,0.000253223, 0.696206,0.000225334, 0.804032,0.000192453, 0.889686,0.000152671, 0.964422,0.000104215, 1.03535,4.47927e-05, 1.10867,-2.94572e-05, 1.18794,-0.000120966)
+ + pwl(v(gate), -100,0, 0.104399928,0, 0.20879984,1, 0.313196243,0, 100,0) * pwl(v(stage1), -0.107407,0.000213424, 0.353086,0.000189116, 0.610123,0.00016955, 0.756866,0.000149696, 0.855221,0.000126358, 0.931058,9.77463e-05, 0.996347,6.24475e-05, 1.05799,1.87108e-05, 1.12155,-3.62054e-05, 1.18799,-0.000102124)
+ + pwl(v(gate), -100,0, 0.20879984,0, 0.313196243,1, 0.416978495,0, 100,0) * pwl(v(stage1), -0.107839,0.000135522, -0.0280698,0.000131369, 0.443023,0.00011305, 0.656964,0.000102042, 0.782241,9.19942e-05, 0.863381,8.11314e-05, 0.924938,6.80831e-05, 0.975018,5.25103e-05, 1.01922,3.38931e-05, 1.06071,1.1736e-05, 1.10299,-1.54128e-05, 1.14538,-4.66831e-05, 1.18796,-8.17952e-05)
+ + pwl(v(gate), -100,0, 0.313196243,0, 0.416978495,1, 0.497147346,0, 100,0) * pwl(v(stage1), -0.107784,8.34152e-05, -0.0841526,7.91877e-05, -0.0573342,7.53236e-05, 0.0177211,6.98769e-05, 0.3698,5.99963e-05, 0.706252,4.94998e-05, 0.853472,4.22242e-05, 0.933422,3.46044e-05, 0.988614,2.52448e-05, 1.03319,1.35206e-05, 1.07339,-1.11659e-06, 1.11271,-1.92169e-05, 1.15102,-4.01811e-05, 1.18794,-6.34508e-05)
+ + pwl(v(gate), -100,0, 0.416978495,0, 0.497147346,1, 0.519939011,0, 100,0) * pwl(v(stage1), -0.107986,6.41884e-05, -0.0790396,5.44737e-05, -0.0467475,4.62612e-05, -0.00960426,3.96655e-05, 0.0345053,3.49641e-05, 0.110828,3.13893e-05, 0.478184,2.16921e-05, 0.804123,1.29161e-05, 0.920444,8.22414e-06, 0.98262,3.46282e-06, 1.02629,-2.40938e-06, 1.06253,-9.85263e-06, 1.09621,-1.92632e-05, 1.12853,-3.05429e-05, 1.15902,-4.32377e-05, 1.18795,-5.72233e-05)
+ + pwl(v(gate), -100,0, 0.497147346,0, 0.519939011,1, 0.528620332,0, 100,0) * pwl(v(stage1), -0.10797,6.21587e-05, -0.078373,5.06196e-05, -0.0456356,4.07191e-05, -0.00867036,3.26463e-05, 0.0335824,2.68651e-05, 0.0981043,2.27083e-05, 0.327175,1.61179e-05, 0.78691,4.154e-06, 0.933061,-8.6909e-07, 1.00032,-5.77564e-06, 1.04626,-1.20502e-05, 1.08524,-2.03974e-05, 1.12194,-3.10453e-05, 1.15606,-4.34407e-05, 1.18794,-5.73651e-05)
+ + pwl(v(gate), -100,0, 0.519939011,0, 0.528620332,1, 0.535407821,0, 100,0) * pwl(v(stage1), -0.107939,6.1768e-05, -0.0787912,4.97447e-05, -0.046743,3.93314e-05, -0.0108902,3.0723e-05, 0.0292619,2.44321e-05, 0.0854605,1.99692e-05, 0.24047,1.48512e-05, 0.716132,2.42183e-06, 0.917055,-3.45115e-06, 0.994152,-8.13245e-06, 1.04308,-1.39962e-05, 1.08335,-2.18973e-05, 1.12092,-3.21299e-05, 1.15566,-4.41451e-05, 1.18796,-5.77154e-05)
+ + pwl(v(gate), -100,0, 0.528620332,0, 0.535407821,1, 0.541876218,0, 100,0) * pwl(v(stage1), -0.107986,6.16651e-05, -0.0811424,5.00243e-05, -0.0519718,3.97623e-05, -0.0197934,3.10199e-05, 0.0154245,2.42201e-05, 0.0578205,1.9358e-05, 0.130856,1.54618e-05, 0.377478,8.38248e-06, 0.803526,-2.69236e-06, 0.943522,-7.32366e-06, 1.00767,-1.17671e-05, 1.05178,-1.7432e-05, 1.0895,-2.49874e-05, 1.12487,-3.4562e-05, 1.15754,-4.56589e-05, 1.18799,-5.81313e-05)
+ + pwl(v(gate), -100,0, 0.535407821,0, 0.541876218,1, 0.548398769,0, 100,0) * pwl(v(stage1), -0.107957,6.1597e-05, -0.079381,4.87912e-05, -0.0482228,3.75594e-05, -0.0137968,2.81062e-05, 0.0238806,2.0986e-05, 0.0718996,1.59391e-05, 0.168732,1.15919e-05, 0.505843,2.31467e-06, 0.879088,-7.45602e-06, 0.981695,-1.19301e-05, 1.03701,-1.72155e-05, 1.0798,-2.443e-05, 1.11889,-3.40083e-05, 1.15479,-4.54609e-05, 1.18794,-5.8537e-05)
+ + pwl(v(gate), -100,0, 0.541876218,0, 0.548398769,1, 0.555161035,0, 100,0) * pwl(v(stage1), -0.107968,6.16908e-05, -0.0798573,4.85762e-05, -0.049024,3.689e-05, -0.0153152,2.70259e-05, 0.0215757,1.94134e-05, 0.0674569,1.3996e-05, 0.14533,9.83691e-06, 0.395049,2.5182e-06, 0.866792,-9.85056e-06, 0.973787,-1.39253e-05, 1.03403,-1.89915e-05, 1.07785,-2.58235e-05, 1.11819,-3.51775e-05, 1.15496,-4.6475e-05, 1.18795,-5.91102e-05)
+ + pwl(v(gate), -100,0, 0.548398769,0, 0.555161035,1, 0.562371813,0, 100,0) * pwl(v(stage1), -0.107998,6.19105e-05, -0.080072,4.8356e-05, -0.0495748,3.62232e-05, -0.0163967,2.59065e-05, 0.0191797,1.79385e-05, 0.0614078,1.22232e-05, 0.131384,7.74086e-06, 0.344597,1.05414e-06, 0.848983,-1.22544e-05, 0.96426,-1.60739e-05, 1.03088,-2.09557e-05, 1.07621,-2.7473e-05, 1.11719,-3.64493e-05, 1.15397,-4.72387e-05, 1.18798,-5.97943e-05)
+ + pwl(v(gate), -100,0, 0.555161035,0, 0.562371813,1, 0.570794533,0, 100,0) * pwl(v(stage1), -0.107925,6.22171e-05, -0.0801691,4.81908e-05, -0.0501625,3.56452e-05, -0.0176678,2.48784e-05, 0.0170143,1.64235e-05, 0.0573928,1.02527e-05, 0.120852,5.47358e-06, 0.291199,-4.54221e-07, 0.801797,-1.41364e-05, 0.950647,-1.83697e-05, 1.02662,-2.31131e-05, 1.07394,-2.9283e-05, 1.11597,-3.78984e-05, 1.15348,-4.83788e-05, 1.18791,-6.0622e-05)
+ + pwl(v(gate), -100,0, 0.562371813,0, 0.570794533,1, 0.588262822,0, 100,0) * pwl(v(stage1), -0.107926,6.28293e-05, -0.083703,4.98827e-05, -0.0579656,3.81005e-05, -0.0304103,2.76005e-05, -0.00114481,1.87048e-05, 0.0297756,1.18079e-05, 0.066678,6.55574e-06, 0.121356,2.33854e-06, 0.242881,-2.37736e-06, 0.541805,-1.09371e-05, 0.891299,-2.00734e-05, 0.992583,-2.3911e-05, 1.04543,-2.82461e-05, 1.08633,-3.4136e-05, 1.12346,-4.19313e-05, 1.15705,-5.12029e-05, 1.18793,-6.18445e-05)
+ + pwl(v(gate), -100,0, 0.570794533,0, 0.588262822,1, 0.663069361,0, 100,0) * pwl(v(stage1), -0.107963,6.45595e-05, -0.0822376,4.95642e-05, -0.0549828,3.59077e-05, -0.0259709,2.37665e-05, 0.00444739,1.36023e-05, 0.036606,5.77568e-06, 0.0755057,-2.07856e-07, 0.133944,-5.00924e-06, 0.264834,-1.03507e-05, 0.573109,-1.94626e-05, 0.924332,-2.87425e-05, 1.01877,-3.27053e-05, 1.07106,-3.77795e-05, 1.11466,-4.49831e-05, 1.15323,-5.4075e-05, 1.18789,-6.48267e-05)
+ + pwl(v(gate), -100,0, 0.588262822,0, 0.663069361,1, 0.766804775,0, 100,0) * pwl(v(stage1), -0.10793,7.92745e-05, -0.0790104,5.58433e-05, -0.0492366,3.43646e-05, -0.0188065,1.52563e-05, 0.0115613,-7.22406e-07, 0.0426024,-1.34754e-05, 0.0775313,-2.36974e-05, 0.121622,-3.19007e-05, 0.187707,-3.87803e-05, 0.318055,-4.60032e-05, 0.586058,-5.6238e-05, 0.961655,-6.77276e-05, 1.07599,-7.22783e-05, 1.13861,-7.88707e-05, 1.18793,-8.78411e-05)
+ + pwl(v(gate), -100,0, 0.663069361,0, 0.766804775,1, 0.871200169,0, 100,0) * pwl(v(stage1), -0.107959,0.000112923, -0.0543131,5.24942e-05, -0.00449406,3.92265e-06, 0.0396532,-3.07268e-05, 0.0805911,-5.44506e-05, 0.12009,-7.06451e-05, 0.168749,-8.41346e-05, 0.244966,-9.66482e-05, 0.387305,-0.000109182, 0.663697,-0.000124612, 1.12609,-0.00014425, 1.18719,-0.000149097)
+ + pwl(v(gate), -100,0, 0.766804775,0, 0.871200169,1, 0.975600072,0, 100,0) * pwl(v(stage1), -0.10793,0.000152684, -0.0482489,6.41302e-05, 0.00215867,-3.42297e-06, 0.0470396,-5.42398e-05, 0.0925125,-9.44396e-05, 0.143682,-0.000126869, 0.20768,-0.00015311, 0.299534,-0.000174788, 0.458812,-0.000194844, 0.759638,-0.000217463, 1.18648,-0.000240794)
+ + pwl(v(gate), -100,0, 0.871200169,0, 0.975600072,1, 1.08,0, 100,0) * pwl(v(stage1), -0.107935,0.000192011, -0.026376,4.34632e-05, 0.0323323,-5.18491e-05, 0.0859265,-0.000122433, 0.143013,-0.000178317, 0.211101,-0.000223113, 0.303077,-0.000259249, 0.449249,-0.000289758, 0.719669,-0.000319899, 1.18666,-0.000352995)
+ + pwl(v(gate), -100,0, 0.975600072,0, 1.08,1, 100,1) * pwl(v(stage1), -0.107984,0.000229508, -0.00871749,1.61985e-05, 0.0529478,-0.00010115, 0.110502,-0.000189675, 0.172413,-0.000260588, 0.246316,-0.000318047, 0.344842,-0.000364774, 0.495167,-0.000403884, 0.755461,-0.000440187, 1.18797,-0.000477155)
cstage1 stage1 VSS 1.200257e-14
cmiller1 A stage1 3.477461e-15
* stage 2 (net1 to X): static current, bilinear in gate and node
bstage2 VSS X i = 0
+ + pwl(v(stage1), -100,1, 6.73830768e-07,1, 0.104396742,0, 100,0) * pwl(v(X), -0.1062,0.00111037, 0.28782,0.00100964, 0.526715,0.000908947, 0.685426,0.000792489, 0.80392,0.000651041, 0.902491,0.000476981, 0.993138,0.000260835, 1.08524,-1.30148e-05, 1.18793,-0.000367035)
+ + pwl(v(stage1), -100,0, 6.73830768e-07,0, 0.104396742,1, 0.208794335,0, 100,0) * pwl(v(X), -0.107847,0.000822651, 0.304888,0.000744381, 0.544597,0.000675343, 0.696093,0.000600969, 0.803959,0.000513288, 0.889633,0.000407205, 0.964382,0.00027799, 1.03532,0.000119521, 1.10863,-7.84342e-05, 1.18789,-0.000322427)
+ + pwl(v(stage1), -100,0, 0.104396742,0, 0.208794335,1, 0.313191113,0, 100,0) * pwl(v(X), -0.106101,0.000568981, 0.354509,0.000504091, 0.6108,0.000451956, 0.757226,0.000399021, 0.855441,0.000336779, 0.931204,0.00026048, 0.996447,0.00016636, 1.05806,4.97459e-05, 1.12159,-9.66479e-05, 1.18798,-0.000272317)
+ + pwl(v(stage1), -100,0, 0.208794335,0, 0.313191113,1, 0.416971217,0, 100,0) * pwl(v(X), -0.107347,0.000361978, -0.0627633,0.000354266, 0.490082,0.000296168, 0.715131,0.000261888, 0.835102,0.000228616, 0.910872,0.000191047, 0.964591,0.000149939, 1.01381,9.76071e-05, 1.06623,2.32913e-05, 1.12546,-8.30959e-05, 1.18795,-0.000217196)
+ + pwl(v(stage1), -100,0, 0.313191113,0, 0.416971217,1, 0.497131105,0, 100,0) * pwl(v(X), -0.107805,0.000221666, -0.0573418,0.000200857, -0.0250297,0.000193901, 0.0177503,0.000186551, 0.369713,0.00015995, 0.706276,0.000132024, 0.853504,0.000112595, 0.933445,9.22782e-05, 0.988633,6.7313e-05, 1.03321,3.60416e-05, 1.07341,-2.99768e-06, 1.11274,-5.12845e-05, 1.15106,-0.000107214, 1.18796,-0.000169241)
+ + pwl(v(stage1), -100,0, 0.416971217,0, 0.497131105,1, 0.519908633,0, 100,0) * pwl(v(X), -0.107988,0.00017112, -0.0771742,0.000143728, -0.0418837,0.000120571, -0.00206817,0.000102979, 0.0496397,9.04244e-05, 0.15522,8.04222e-05, 0.701159,4.22121e-05, 0.873549,2.79298e-05, 0.95842,1.52608e-05, 1.01171,-1.94674e-07, 1.05315,-2.03287e-05, 1.08959,-4.58582e-05, 1.12397,-7.67855e-05, 1.15676,-0.000112532, 1.18793,-0.000152502)
+ + pwl(v(stage1), -100,0, 0.497131105,0, 0.519908633,1, 0.528597477,0, 100,0) * pwl(v(X), -0.107946,0.000165733, -0.0783459,0.000134971, -0.045604,0.000108579, -0.00863164,8.70613e-05, 0.0336368,7.16533e-05, 0.0982323,6.05731e-05, 0.327839,4.29683e-05, 0.78727,1.10849e-05, 0.933178,-2.30366e-06, 1.00037,-1.53884e-05, 1.0463,-3.21302e-05, 1.08527,-5.43957e-05, 1.12196,-8.2793e-05, 1.15607,-0.000115844, 1.18792,-0.000152951)
+ + pwl(v(stage1), -100,0, 0.519908633,0, 0.528597477,1, 0.535406082,0, 100,0) * pwl(v(X), -0.107932,0.000164778, -0.0808098,0.000134738, -0.0512192,0.000108417, -0.0183834,8.61808e-05, 0.0178691,6.91377e-05, 0.0630651,5.70143e-05, 0.149935,4.66831e-05, 0.464663,2.38306e-05, 0.841088,-2.43095e-06, 0.953822,-1.41064e-05, 1.01211,-2.64671e-05, 1.05421,-4.23935e-05, 1.09098,-6.34048e-05, 1.12565,-8.97103e-05, 1.15781,-0.000119997, 1.18792,-0.000153916)
+ + pwl(v(stage1), -100,0, 0.528597477,0, 0.535406082,1, 0.541876239,0, 100,0) * pwl(v(X), -0.107985,0.000164439, -0.0811467,0.000133403, -0.0519823,0.000106043, -0.0198115,8.27321e-05, 0.0153979,6.45998e-05, 0.0577755,5.16332e-05, 0.130729,4.12463e-05, 0.376921,2.23945e-05, 0.803168,-7.15239e-06, 0.943381,-1.95091e-05, 1.00758,-3.13546e-05, 1.05169,-4.64447e-05, 1.08941,-6.65755e-05, 1.12478,-9.20911e-05, 1.15745,-0.000121668, 1.18793,-0.000154939)
+ + pwl(v(stage1), -100,0, 0.535406082,0, 0.541876239,1, 0.548399114,0, 100,0) * pwl(v(X), -0.107958,0.000164329, -0.0813562,0.000132332, -0.0525519,0.000103972, -0.0209441,7.96371e-05, 0.0134019,6.04663e-05, 0.0536405,4.66533e-05, 0.117574,3.59307e-05, 0.308754,2.01275e-05, 0.749856,-1.06589e-05, 0.931194,-2.4777e-05, 1.0027,-3.62232e-05, 1.04908,-5.05447e-05, 1.08781,-6.98398e-05, 1.1239,-9.46046e-05, 1.1571,-0.000123519, 1.18796,-0.000156191)
+ + pwl(v(stage1), -100,0, 0.541876239,0, 0.548399114,1, 0.555165943,0, 100,0) * pwl(v(X), -0.107965,0.000164561, -0.0815717,0.000131555, -0.0530897,0.000102155, -0.0219902,7.67582e-05, 0.0115895,5.65165e-05, 0.0500461,4.17986e-05, 0.107335,3.0568e-05, 0.255263,1.69871e-05, 0.649067,-1.1052e-05, 0.915537,-3.01624e-05, 0.996998,-4.13317e-05, 1.04615,-5.49115e-05, 1.08605,-7.33695e-05, 1.12293,-9.73752e-05, 1.15671,-0.000125626, 1.18796,-0.000157684)
+ + pwl(v(stage1), -100,0, 0.548399114,0, 0.555165943,1, 0.562392404,0, 100,0) * pwl(v(X), -0.107989,0.000165139, -0.0817831,0.000131049, -0.0536015,0.000100541, -0.0229769,7.40183e-05, 0.00989422,5.26459e-05, 0.0467995,3.69463e-05, 0.0988766,2.50651e-05, 0.215313,1.28581e-05, 0.548165,-1.17368e-05, 0.893798,-3.58388e-05, 0.989956,-4.6797e-05, 1.04268,-5.96851e-05, 1.08396,-7.72453e-05, 1.12174,-0.000100447, 1.15618,-0.000128004, 1.18796,-0.000159503)
+ + pwl(v(stage1), -100,0, 0.555165943,0, 0.562392404,1, 0.57079497,0, 100,0) * pwl(v(X), -0.107984,0.00016606, -0.0819432,0.000130774, -0.0540358,9.905e-05, -0.0238576,7.13046e-05, 0.00834907,4.87133e-05, 0.043882,3.1933e-05, 0.0917503,1.9271e-05, 0.186093,7.66247e-06, 0.464865,-1.40638e-05, 0.86114,-4.16448e-05, 0.981055,-5.28872e-05, 1.0386,-6.51199e-05, 1.0816,-8.17423e-05, 1.12042,-0.000104085, 1.15563,-0.000130916, 1.18795,-0.000161777)
+ + pwl(v(stage1), -100,0, 0.562392404,0, 0.57079497,1, 0.588332695,0, 100,0) * pwl(v(X), -0.107976,0.000167499, -0.0801769,0.000128271, -0.0503367,9.31408e-05, -0.0180904,6.27176e-05, 0.0161022,3.86031e-05, 0.0550139,2.09478e-05, 0.111375,7.57318e-06, 0.242616,-6.46562e-06, 0.594645,-3.29044e-05, 0.930723,-5.65063e-05, 1.01778,-6.81236e-05, 1.06938,-8.34626e-05, 1.11319,-0.000105255, 1.15243,-0.000132626, 1.18793,-0.000164778)
+ + pwl(v(stage1), -100,0, 0.57079497,0, 0.588332695,1, 0.663078084,0, 100,0) * pwl(v(X), -0.107939,0.000172141, -0.0822103,0.00013214, -0.0549528,9.57101e-05, -0.0259396,6.33239e-05, 0.00447703,3.62134e-05, 0.0366333,1.53375e-05, 0.0755287,-6.22133e-07, 0.133955,-1.34313e-05, 0.264786,-2.76758e-05, 0.572923,-5.19701e-05, 0.924236,-7.6724e-05, 1.01877,-8.72923e-05, 1.07108,-0.000100822, 1.11469,-0.000120029, 1.15327,-0.000144278, 1.18799,-0.000172991)
+ + pwl(v(stage1), -100,0, 0.588332695,0, 0.663078084,1, 0.766811477,0, 100,0) * pwl(v(X), -0.107947,0.000211513, -0.0809764,0.000153028, -0.0532601,9.90374e-05, -0.0249177,5.03691e-05, 0.00350913,8.60023e-06, 0.0320158,-2.53368e-05, 0.0628583,-5.2917e-05, 0.0994284,-7.53473e-05, 0.148387,-9.38061e-05, 0.227822,-0.000110467, 0.391816,-0.000130892, 0.676965,-0.000157839, 0.998464,-0.000183498, 1.08559,-0.000194936, 1.14231,-0.000211855, 1.1879,-0.00023438)
+ + pwl(v(stage1), -100,0, 0.663078084,0, 0.766811477,1, 0.871206846,0, 100,0) * pwl(v(X), -0.107968,0.000301109, -0.0561634,0.000145658, -0.0224897,5.59465e-05, 0.00892077,-1.96185e-05, 0.0496292,-9.89907e-05, 0.0719112,-0.000132138, 0.0958692,-0.000163029, 0.120306,-0.000187604, 0.148128,-0.000210951, 0.215684,-0.000247311, 0.330619,-0.000280164, 0.595399,-0.000323722, 1.13476,-0.000386108, 1.18727,-0.00039781)
+ + pwl(v(stage1), -100,0, 0.766811477,0, 0.871206846,1, 0.975602567,0, 100,0) * pwl(v(X), -0.107938,0.000407195, -0.0482534,0.000171034, 0.00215616,-9.12016e-06, 0.0470384,-0.000144639, 0.0925145,-0.00025185, 0.143685,-0.00033833, 0.207687,-0.00040831, 0.299547,-0.000466123, 0.458832,-0.000519604, 0.759649,-0.000579919, 1.18637,-0.000642119)
+ + pwl(v(stage1), -100,0, 0.871206846,0, 0.975602567,1, 1.07999968,0, 100,0) * pwl(v(X), -0.10795,0.000512106, -0.0263795,0.000115918, 0.0323334,-0.00013827, 0.0859306,-0.000326503, 0.143024,-0.000475541, 0.21112,-0.000595002, 0.303112,-0.000691366, 0.449325,-0.000772727, 0.71984,-0.000853111, 1.18699,-0.000941382)
+ + pwl(v(stage1), -100,0, 0.975602567,0, 1.07999968,1, 100,1) * pwl(v(X), -0.107928,0.000611693, -0.00869053,4.30494e-05, 0.0529509,-0.000269744, 0.110486,-0.000505739, 0.172376,-0.000694804, 0.246242,-0.000847999, 0.344698,-0.00097259, 0.494853,-0.00107686, 0.754723,-0.00117361, 1.18636,-0.00127211)
cmiller2 stage1 X 5.728297e-15
* output capacitance
cout X VSS 2.029434e-15
.ends
