# Mirror copy errors

This table gives the mismatch error of every copy of every mirror cell, mirror_p1 to mirror_p10 and mirror_n1 to mirror_n10, at the typ, slow and fast corners. Signoff judges each copy against the specification's copy limits. This table only lists the figures and judges nothing.

The table is written by `make mirror-table` from the values of `signoff run signoff/primitives.toml`, signoff 1.6c, on the layout netlists. It was written at commit 4533b4f.

## Bench

The testbench mirror_mc holds every cell with its reference at 25 nA and every copy drained into 0.6 V. A copy's error is its current minus the reference current, so a positive error means that the copy carries more than the reference. Each corner has 40 mismatch samples.

For each copy and corner, signoff writes the mean minus 3 sigma and the mean plus 3 sigma, with sigma the sample standard deviation. The mean in this table is their midpoint, and sigma is a sixth of their distance.

The specification's rows p_copy1 to p_copy10 and n_copy1 to n_copy10 judge mirror_p10 and mirror_n10. The project's rows pN_copyK and nN_copyK judge copy K of the bank of N copies, with the same limits.

| Corner | Process | Supply (V) | Temperature (C) |
|---|---|---|---|
| typ | tt | 1.2 | 27 |
| slow | ss | 1.2 | 125 |
| fast | ff | 1.2 | -40 |

## Summary

Each line gives the copy and corner of a cell with the largest |mean| + 3 sigma. On a tie, the first copy and then the first corner in the order typ, slow, fast is given.

| Cell | Copies | Copy | Row | Corner | Mean (nA) | Sigma (nA) | \|Mean\| + 3 sigma (nA) |
|---|---|---|---|---|---|---|---|
| mirror_p1 | 1 | OUT1 | p1_copy1 | fast | -0.014 | 0.273 | 0.834 |
| mirror_p2 | 2 | OUT1 | p2_copy1 | fast | +0.014 | 0.331 | 1.009 |
| mirror_p3 | 3 | OUT1 | p3_copy1 | fast | -0.049 | 0.307 | 0.971 |
| mirror_p4 | 4 | OUT2 | p4_copy2 | fast | +0.008 | 0.346 | 1.047 |
| mirror_p5 | 5 | OUT1 | p5_copy1 | fast | +0.071 | 0.317 | 1.021 |
| mirror_p6 | 6 | OUT2 | p6_copy2 | fast | -0.069 | 0.311 | 1.003 |
| mirror_p7 | 7 | OUT1 | p7_copy1 | fast | -0.066 | 0.329 | 1.052 |
| mirror_p8 | 8 | OUT7 | p8_copy7 | fast | -0.042 | 0.314 | 0.983 |
| mirror_p9 | 9 | OUT4 | p9_copy4 | fast | -0.071 | 0.336 | 1.080 |
| mirror_p10 | 10 | OUT5 | p_copy5 | fast | -0.090 | 0.313 | 1.029 |
| mirror_n1 | 1 | OUT1 | n1_copy1 | fast | +0.376 | 0.337 | 1.387 |
| mirror_n2 | 2 | OUT1 | n2_copy1 | fast | +0.275 | 0.410 | 1.506 |
| mirror_n3 | 3 | OUT2 | n3_copy2 | fast | +0.213 | 0.384 | 1.365 |
| mirror_n4 | 4 | OUT4 | n4_copy4 | fast | +0.233 | 0.335 | 1.238 |
| mirror_n5 | 5 | OUT3 | n5_copy3 | fast | +0.113 | 0.412 | 1.349 |
| mirror_n6 | 6 | OUT5 | n6_copy5 | fast | +0.247 | 0.372 | 1.362 |
| mirror_n7 | 7 | OUT4 | n7_copy4 | fast | +0.141 | 0.387 | 1.301 |
| mirror_n8 | 8 | OUT4 | n8_copy4 | fast | -0.004 | 0.375 | 1.128 |
| mirror_n9 | 9 | OUT8 | n9_copy8 | fast | +0.020 | 0.410 | 1.252 |
| mirror_n10 | 10 | OUT1 | n_copy1 | fast | +0.111 | 0.406 | 1.329 |

## Copies

| Cell | Copy | Row | typ mean (nA) | typ sigma (nA) | slow mean (nA) | slow sigma (nA) | fast mean (nA) | fast sigma (nA) |
|---|---|---|---|---|---|---|---|---|
| mirror_p1 | OUT1 | p1_copy1 | -0.021 | 0.227 | +0.033 | 0.181 | -0.014 | 0.273 |
| mirror_p2 | OUT1 | p2_copy1 | +0.007 | 0.277 | +0.062 | 0.222 | +0.014 | 0.331 |
| mirror_p2 | OUT2 | p2_copy2 | -0.022 | 0.212 | +0.037 | 0.170 | -0.019 | 0.253 |
| mirror_p3 | OUT1 | p3_copy1 | -0.044 | 0.255 | +0.023 | 0.203 | -0.049 | 0.307 |
| mirror_p3 | OUT2 | p3_copy2 | -0.017 | 0.230 | +0.045 | 0.182 | -0.015 | 0.278 |
| mirror_p3 | OUT3 | p3_copy3 | -0.040 | 0.219 | +0.030 | 0.171 | -0.046 | 0.268 |
| mirror_p4 | OUT1 | p4_copy1 | -0.001 | 0.268 | +0.061 | 0.211 | +0.003 | 0.325 |
| mirror_p4 | OUT2 | p4_copy2 | +0.003 | 0.289 | +0.063 | 0.231 | +0.008 | 0.346 |
| mirror_p4 | OUT3 | p4_copy3 | +0.012 | 0.269 | +0.072 | 0.214 | +0.016 | 0.325 |
| mirror_p4 | OUT4 | p4_copy4 | -0.023 | 0.217 | +0.040 | 0.172 | -0.022 | 0.262 |
| mirror_p5 | OUT1 | p5_copy1 | +0.060 | 0.262 | +0.114 | 0.208 | +0.071 | 0.317 |
| mirror_p5 | OUT2 | p5_copy2 | +0.017 | 0.252 | +0.078 | 0.203 | +0.022 | 0.301 |
| mirror_p5 | OUT3 | p5_copy3 | +0.017 | 0.250 | +0.076 | 0.202 | +0.025 | 0.299 |
| mirror_p5 | OUT4 | p5_copy4 | +0.039 | 0.207 | +0.094 | 0.167 | +0.050 | 0.247 |
| mirror_p5 | OUT5 | p5_copy5 | +0.029 | 0.275 | +0.086 | 0.224 | +0.039 | 0.325 |
| mirror_p6 | OUT1 | p6_copy1 | -0.072 | 0.216 | +0.010 | 0.173 | -0.086 | 0.258 |
| mirror_p6 | OUT2 | p6_copy2 | -0.057 | 0.262 | +0.022 | 0.213 | -0.069 | 0.311 |
| mirror_p6 | OUT3 | p6_copy3 | -0.030 | 0.245 | +0.045 | 0.198 | -0.036 | 0.292 |
| mirror_p6 | OUT4 | p6_copy4 | +0.008 | 0.251 | +0.075 | 0.203 | +0.009 | 0.299 |
| mirror_p6 | OUT5 | p6_copy5 | -0.012 | 0.254 | +0.060 | 0.207 | -0.017 | 0.300 |
| mirror_p6 | OUT6 | p6_copy6 | -0.051 | 0.222 | +0.029 | 0.182 | -0.064 | 0.261 |
| mirror_p7 | OUT1 | p7_copy1 | -0.051 | 0.273 | +0.032 | 0.218 | -0.066 | 0.329 |
| mirror_p7 | OUT2 | p7_copy2 | -0.047 | 0.177 | +0.037 | 0.142 | -0.062 | 0.214 |
| mirror_p7 | OUT3 | p7_copy3 | -0.046 | 0.188 | +0.035 | 0.152 | -0.059 | 0.225 |
| mirror_p7 | OUT4 | p7_copy4 | -0.007 | 0.240 | +0.068 | 0.193 | -0.014 | 0.288 |
| mirror_p7 | OUT5 | p7_copy5 | -0.096 | 0.240 | -0.001 | 0.194 | -0.121 | 0.286 |
| mirror_p7 | OUT6 | p7_copy6 | -0.065 | 0.205 | +0.020 | 0.165 | -0.081 | 0.246 |
| mirror_p7 | OUT7 | p7_copy7 | -0.022 | 0.259 | +0.056 | 0.208 | -0.031 | 0.309 |
| mirror_p8 | OUT1 | p8_copy1 | -0.023 | 0.226 | +0.056 | 0.179 | -0.031 | 0.274 |
| mirror_p8 | OUT2 | p8_copy2 | -0.060 | 0.233 | +0.027 | 0.185 | -0.077 | 0.281 |
| mirror_p8 | OUT3 | p8_copy3 | -0.032 | 0.247 | +0.049 | 0.197 | -0.042 | 0.299 |
| mirror_p8 | OUT4 | p8_copy4 | -0.006 | 0.204 | +0.071 | 0.165 | -0.013 | 0.242 |
| mirror_p8 | OUT5 | p8_copy5 | -0.038 | 0.230 | +0.046 | 0.186 | -0.051 | 0.275 |
| mirror_p8 | OUT6 | p8_copy6 | -0.087 | 0.185 | +0.008 | 0.150 | -0.111 | 0.222 |
| mirror_p8 | OUT7 | p8_copy7 | -0.032 | 0.260 | +0.050 | 0.207 | -0.042 | 0.314 |
| mirror_p8 | OUT8 | p8_copy8 | -0.051 | 0.232 | +0.036 | 0.191 | -0.067 | 0.273 |
| mirror_p9 | OUT1 | p9_copy1 | -0.059 | 0.247 | +0.029 | 0.197 | -0.076 | 0.298 |
| mirror_p9 | OUT2 | p9_copy2 | -0.007 | 0.253 | +0.074 | 0.204 | -0.016 | 0.302 |
| mirror_p9 | OUT3 | p9_copy3 | -0.036 | 0.270 | +0.047 | 0.215 | -0.046 | 0.324 |
| mirror_p9 | OUT4 | p9_copy4 | -0.052 | 0.278 | +0.040 | 0.221 | -0.071 | 0.336 |
| mirror_p9 | OUT5 | p9_copy5 | -0.046 | 0.261 | +0.040 | 0.211 | -0.061 | 0.311 |
| mirror_p9 | OUT6 | p9_copy6 | -0.072 | 0.237 | +0.019 | 0.186 | -0.090 | 0.289 |
| mirror_p9 | OUT7 | p9_copy7 | -0.031 | 0.265 | +0.053 | 0.216 | -0.042 | 0.314 |
| mirror_p9 | OUT8 | p9_copy8 | -0.060 | 0.234 | +0.029 | 0.191 | -0.077 | 0.277 |
| mirror_p9 | OUT9 | p9_copy9 | -0.076 | 0.211 | +0.017 | 0.167 | -0.097 | 0.257 |
| mirror_p10 | OUT1 | p_copy1 | -0.070 | 0.222 | +0.030 | 0.181 | -0.097 | 0.263 |
| mirror_p10 | OUT2 | p_copy2 | -0.041 | 0.242 | +0.052 | 0.196 | -0.062 | 0.289 |
| mirror_p10 | OUT3 | p_copy3 | -0.001 | 0.262 | +0.083 | 0.210 | -0.011 | 0.315 |
| mirror_p10 | OUT4 | p_copy4 | -0.075 | 0.233 | +0.025 | 0.189 | -0.101 | 0.278 |
| mirror_p10 | OUT5 | p_copy5 | -0.066 | 0.261 | +0.032 | 0.209 | -0.090 | 0.313 |
| mirror_p10 | OUT6 | p_copy6 | +0.003 | 0.273 | +0.089 | 0.220 | -0.010 | 0.327 |
| mirror_p10 | OUT7 | p_copy7 | -0.023 | 0.248 | +0.068 | 0.202 | -0.039 | 0.294 |
| mirror_p10 | OUT8 | p_copy8 | -0.070 | 0.214 | +0.029 | 0.171 | -0.097 | 0.258 |
| mirror_p10 | OUT9 | p_copy9 | -0.067 | 0.228 | +0.032 | 0.184 | -0.093 | 0.273 |
| mirror_p10 | OUT10 | p_copy10 | -0.048 | 0.238 | +0.046 | 0.191 | -0.068 | 0.286 |
| mirror_n1 | OUT1 | n1_copy1 | +0.383 | 0.274 | +0.407 | 0.211 | +0.376 | 0.337 |
| mirror_n2 | OUT1 | n2_copy1 | +0.313 | 0.333 | +0.360 | 0.256 | +0.275 | 0.410 |
| mirror_n2 | OUT2 | n2_copy2 | +0.275 | 0.292 | +0.332 | 0.229 | +0.229 | 0.355 |
| mirror_n3 | OUT1 | n3_copy1 | +0.322 | 0.274 | +0.377 | 0.214 | +0.269 | 0.333 |
| mirror_n3 | OUT2 | n3_copy2 | +0.271 | 0.315 | +0.332 | 0.243 | +0.213 | 0.384 |
| mirror_n3 | OUT3 | n3_copy3 | +0.313 | 0.239 | +0.366 | 0.190 | +0.260 | 0.288 |
| mirror_n4 | OUT1 | n4_copy1 | +0.250 | 0.232 | +0.322 | 0.175 | +0.174 | 0.291 |
| mirror_n4 | OUT2 | n4_copy2 | +0.299 | 0.267 | +0.366 | 0.208 | +0.226 | 0.324 |
| mirror_n4 | OUT3 | n4_copy3 | +0.285 | 0.215 | +0.353 | 0.167 | +0.213 | 0.264 |
| mirror_n4 | OUT4 | n4_copy4 | +0.302 | 0.270 | +0.366 | 0.206 | +0.233 | 0.335 |
| mirror_n5 | OUT1 | n5_copy1 | +0.225 | 0.317 | +0.311 | 0.241 | +0.129 | 0.393 |
| mirror_n5 | OUT2 | n5_copy2 | +0.167 | 0.343 | +0.265 | 0.258 | +0.058 | 0.427 |
| mirror_n5 | OUT3 | n5_copy3 | +0.206 | 0.333 | +0.289 | 0.253 | +0.113 | 0.412 |
| mirror_n5 | OUT4 | n5_copy4 | +0.173 | 0.264 | +0.269 | 0.203 | +0.068 | 0.324 |
| mirror_n5 | OUT5 | n5_copy5 | +0.147 | 0.291 | +0.248 | 0.223 | +0.036 | 0.361 |
| mirror_n6 | OUT1 | n6_copy1 | +0.278 | 0.294 | +0.347 | 0.225 | +0.193 | 0.363 |
| mirror_n6 | OUT2 | n6_copy2 | +0.316 | 0.284 | +0.380 | 0.213 | +0.236 | 0.356 |
| mirror_n6 | OUT3 | n6_copy3 | +0.280 | 0.280 | +0.358 | 0.206 | +0.185 | 0.355 |
| mirror_n6 | OUT4 | n6_copy4 | +0.285 | 0.276 | +0.358 | 0.212 | +0.195 | 0.340 |
| mirror_n6 | OUT5 | n6_copy5 | +0.329 | 0.296 | +0.393 | 0.221 | +0.247 | 0.372 |
| mirror_n6 | OUT6 | n6_copy6 | +0.291 | 0.235 | +0.363 | 0.176 | +0.201 | 0.296 |
| mirror_n7 | OUT1 | n7_copy1 | +0.232 | 0.277 | +0.319 | 0.212 | +0.122 | 0.341 |
| mirror_n7 | OUT2 | n7_copy2 | +0.259 | 0.283 | +0.344 | 0.221 | +0.150 | 0.345 |
| mirror_n7 | OUT3 | n7_copy3 | +0.257 | 0.277 | +0.341 | 0.207 | +0.149 | 0.349 |
| mirror_n7 | OUT4 | n7_copy4 | +0.249 | 0.316 | +0.334 | 0.243 | +0.141 | 0.387 |
| mirror_n7 | OUT5 | n7_copy5 | +0.223 | 0.291 | +0.317 | 0.220 | +0.106 | 0.361 |
| mirror_n7 | OUT6 | n7_copy6 | +0.166 | 0.299 | +0.276 | 0.229 | +0.034 | 0.369 |
| mirror_n7 | OUT7 | n7_copy7 | +0.278 | 0.230 | +0.359 | 0.176 | +0.173 | 0.284 |
| mirror_n8 | OUT1 | n8_copy1 | +0.148 | 0.272 | +0.267 | 0.207 | -0.002 | 0.335 |
| mirror_n8 | OUT2 | n8_copy2 | +0.155 | 0.247 | +0.273 | 0.191 | +0.006 | 0.305 |
| mirror_n8 | OUT3 | n8_copy3 | +0.112 | 0.239 | +0.241 | 0.182 | -0.049 | 0.296 |
| mirror_n8 | OUT4 | n8_copy4 | +0.146 | 0.300 | +0.264 | 0.225 | -0.004 | 0.375 |
| mirror_n8 | OUT5 | n8_copy5 | +0.115 | 0.237 | +0.243 | 0.180 | -0.043 | 0.295 |
| mirror_n8 | OUT6 | n8_copy6 | +0.197 | 0.272 | +0.304 | 0.205 | +0.059 | 0.338 |
| mirror_n8 | OUT7 | n8_copy7 | +0.130 | 0.285 | +0.255 | 0.218 | -0.026 | 0.353 |
| mirror_n8 | OUT8 | n8_copy8 | +0.184 | 0.273 | +0.294 | 0.212 | +0.042 | 0.334 |
| mirror_n9 | OUT1 | n9_copy1 | +0.180 | 0.283 | +0.306 | 0.217 | +0.017 | 0.347 |
| mirror_n9 | OUT2 | n9_copy2 | +0.182 | 0.298 | +0.298 | 0.228 | +0.030 | 0.367 |
| mirror_n9 | OUT3 | n9_copy3 | +0.213 | 0.315 | +0.325 | 0.238 | +0.063 | 0.393 |
| mirror_n9 | OUT4 | n9_copy4 | +0.140 | 0.290 | +0.266 | 0.217 | -0.023 | 0.363 |
| mirror_n9 | OUT5 | n9_copy5 | +0.161 | 0.279 | +0.281 | 0.211 | +0.005 | 0.347 |
| mirror_n9 | OUT6 | n9_copy6 | +0.184 | 0.283 | +0.298 | 0.213 | +0.032 | 0.352 |
| mirror_n9 | OUT7 | n9_copy7 | +0.210 | 0.279 | +0.325 | 0.207 | +0.057 | 0.351 |
| mirror_n9 | OUT8 | n9_copy8 | +0.174 | 0.331 | +0.292 | 0.249 | +0.020 | 0.410 |
| mirror_n9 | OUT9 | n9_copy9 | +0.134 | 0.301 | +0.260 | 0.228 | -0.028 | 0.374 |
| mirror_n10 | OUT1 | n_copy1 | +0.261 | 0.323 | +0.368 | 0.238 | +0.111 | 0.406 |
| mirror_n10 | OUT2 | n_copy2 | +0.162 | 0.323 | +0.292 | 0.242 | -0.012 | 0.402 |
| mirror_n10 | OUT3 | n_copy3 | +0.204 | 0.305 | +0.321 | 0.229 | +0.044 | 0.381 |
| mirror_n10 | OUT4 | n_copy4 | +0.183 | 0.302 | +0.306 | 0.224 | +0.016 | 0.380 |
| mirror_n10 | OUT5 | n_copy5 | +0.122 | 0.253 | +0.259 | 0.192 | -0.057 | 0.314 |
| mirror_n10 | OUT6 | n_copy6 | +0.180 | 0.301 | +0.305 | 0.225 | +0.013 | 0.378 |
| mirror_n10 | OUT7 | n_copy7 | +0.191 | 0.272 | +0.316 | 0.206 | +0.023 | 0.338 |
| mirror_n10 | OUT8 | n_copy8 | +0.197 | 0.312 | +0.314 | 0.238 | +0.037 | 0.386 |
| mirror_n10 | OUT9 | n_copy9 | +0.120 | 0.272 | +0.256 | 0.208 | -0.057 | 0.333 |
| mirror_n10 | OUT10 | n_copy10 | +0.152 | 0.277 | +0.287 | 0.208 | -0.025 | 0.345 |
