magic
tech ihp-sg13g2
<< nwell >>
rect 86 223 391 533
<< nmos >>
rect 218 620 231 656
rect 269 620 282 656
rect 218 100 231 136
rect 269 100 282 136
<< pmos >>
rect 218 310 231 446
rect 269 310 282 446
<< ndiff >>
rect 184 646 218 656
rect 184 630 191 646
rect 207 630 218 646
rect 184 620 218 630
rect 231 646 269 656
rect 231 630 242 646
rect 258 630 269 646
rect 231 620 269 630
rect 282 646 316 656
rect 282 630 293 646
rect 309 630 316 646
rect 282 620 316 630
rect 184 126 218 136
rect 184 110 191 126
rect 207 110 218 126
rect 184 100 218 110
rect 231 126 269 136
rect 231 110 242 126
rect 258 110 269 126
rect 231 100 269 110
rect 282 126 316 136
rect 282 110 293 126
rect 309 110 316 126
rect 282 100 316 110
<< pdiff >>
rect 184 439 218 446
rect 184 423 191 439
rect 207 423 218 439
rect 184 386 218 423
rect 184 370 191 386
rect 207 370 218 386
rect 184 333 218 370
rect 184 317 191 333
rect 207 317 218 333
rect 184 310 218 317
rect 231 439 269 446
rect 231 423 242 439
rect 258 423 269 439
rect 231 333 269 423
rect 231 317 242 333
rect 258 317 269 333
rect 231 310 269 317
rect 282 439 316 446
rect 282 423 293 439
rect 309 423 316 439
rect 282 386 316 423
rect 282 370 293 386
rect 309 370 316 386
rect 282 333 316 370
rect 282 317 293 333
rect 309 317 316 333
rect 282 310 316 317
<< ndiffc >>
rect 191 630 207 646
rect 242 630 258 646
rect 293 630 309 646
rect 191 110 207 126
rect 242 110 258 126
rect 293 110 309 126
<< pdiffc >>
rect 191 423 207 439
rect 191 370 207 386
rect 191 317 207 333
rect 242 423 258 439
rect 242 317 258 333
rect 293 423 309 439
rect 293 370 309 386
rect 293 317 309 333
<< psubdiff >>
rect 0 764 480 771
rect 0 748 16 764
rect 32 748 64 764
rect 80 748 112 764
rect 128 748 160 764
rect 176 748 208 764
rect 224 748 256 764
rect 272 748 304 764
rect 320 748 352 764
rect 368 748 400 764
rect 416 748 448 764
rect 464 748 480 764
rect 0 741 480 748
rect 0 8 480 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 400 8
rect 416 -8 448 8
rect 464 -8 480 8
rect 0 -15 480 -8
<< nsubdiff >>
rect 110 502 367 509
rect 110 486 198 502
rect 214 486 286 502
rect 302 486 344 502
rect 360 486 367 502
rect 110 479 367 486
rect 110 475 140 479
rect 110 459 117 475
rect 133 459 140 475
rect 110 386 140 459
rect 110 370 117 386
rect 133 370 140 386
rect 110 297 140 370
rect 110 281 117 297
rect 133 281 140 297
rect 337 439 367 479
rect 337 423 344 439
rect 360 423 367 439
rect 337 333 367 423
rect 337 317 344 333
rect 360 317 367 333
rect 110 277 140 281
rect 337 277 367 317
rect 110 270 367 277
rect 110 254 198 270
rect 214 254 286 270
rect 302 254 344 270
rect 360 254 367 270
rect 110 247 367 254
<< ptapdiff >>
rect 110 712 367 719
rect 110 696 117 712
rect 133 696 230 712
rect 246 696 344 712
rect 360 696 367 712
rect 110 689 367 696
rect 110 616 140 689
rect 110 600 117 616
rect 133 600 140 616
rect 337 646 367 689
rect 337 630 344 646
rect 360 630 367 646
rect 110 587 140 600
rect 337 587 367 630
rect 110 580 367 587
rect 110 564 198 580
rect 214 564 286 580
rect 302 564 344 580
rect 360 564 367 580
rect 110 557 367 564
rect 110 192 367 199
rect 110 176 198 192
rect 214 176 286 192
rect 302 176 344 192
rect 360 176 367 192
rect 110 169 367 176
rect 110 156 140 169
rect 110 140 117 156
rect 133 140 140 156
rect 110 67 140 140
rect 337 126 367 169
rect 337 110 344 126
rect 360 110 367 126
rect 337 67 367 110
rect 110 60 367 67
rect 110 44 117 60
rect 133 44 230 60
rect 246 44 344 60
rect 360 44 367 60
rect 110 37 367 44
<< psubdiffcont >>
rect 16 748 32 764
rect 64 748 80 764
rect 112 748 128 764
rect 160 748 176 764
rect 208 748 224 764
rect 256 748 272 764
rect 304 748 320 764
rect 352 748 368 764
rect 400 748 416 764
rect 448 748 464 764
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
rect 160 -8 176 8
rect 208 -8 224 8
rect 256 -8 272 8
rect 304 -8 320 8
rect 352 -8 368 8
rect 400 -8 416 8
rect 448 -8 464 8
<< nsubdiffcont >>
rect 198 486 214 502
rect 286 486 302 502
rect 344 486 360 502
rect 117 459 133 475
rect 117 370 133 386
rect 117 281 133 297
rect 344 423 360 439
rect 344 317 360 333
rect 198 254 214 270
rect 286 254 302 270
rect 344 254 360 270
<< ptapdiffcont >>
rect 117 696 133 712
rect 230 696 246 712
rect 344 696 360 712
rect 117 600 133 616
rect 344 630 360 646
rect 198 564 214 580
rect 286 564 302 580
rect 344 564 360 580
rect 198 176 214 192
rect 286 176 302 192
rect 344 176 360 192
rect 117 140 133 156
rect 344 110 360 126
rect 117 44 133 60
rect 230 44 246 60
rect 344 44 360 60
<< poly >>
rect 218 656 231 674
rect 269 656 282 674
rect 147 631 177 638
rect 147 615 154 631
rect 170 615 177 631
rect 147 613 177 615
rect 218 613 231 620
rect 269 613 282 620
rect 147 600 282 613
rect 147 453 282 466
rect 147 444 177 453
rect 218 446 231 453
rect 269 446 282 453
rect 147 428 154 444
rect 170 428 177 444
rect 147 421 177 428
rect 147 328 177 335
rect 147 312 154 328
rect 170 312 177 328
rect 147 303 177 312
rect 218 303 231 310
rect 269 303 282 310
rect 147 290 282 303
rect 147 143 282 156
rect 147 141 177 143
rect 147 125 154 141
rect 170 125 177 141
rect 218 136 231 143
rect 269 136 282 143
rect 147 118 177 125
rect 218 82 231 100
rect 269 82 282 100
<< polycont >>
rect 154 615 170 631
rect 154 428 170 444
rect 154 312 170 328
rect 154 125 170 141
<< metal1 >>
rect 0 764 480 778
rect 0 748 16 764
rect 32 748 64 764
rect 80 748 112 764
rect 128 748 160 764
rect 176 748 208 764
rect 224 748 256 764
rect 272 748 304 764
rect 320 748 352 764
rect 368 748 400 764
rect 416 748 448 764
rect 464 748 480 764
rect 0 734 480 748
rect 117 712 133 734
rect 117 616 133 696
rect 191 646 207 734
rect 225 696 230 712
rect 246 696 251 712
rect 225 677 251 696
rect 117 595 133 600
rect 151 631 173 636
rect 151 615 154 631
rect 170 615 173 631
rect 191 625 207 630
rect 237 646 263 651
rect 237 630 242 646
rect 258 630 263 646
rect 117 475 133 480
rect 117 418 133 459
rect 151 444 173 615
rect 193 564 198 580
rect 214 564 219 580
rect 193 545 219 564
rect 193 502 219 521
rect 193 486 198 502
rect 214 486 219 502
rect 151 428 154 444
rect 170 428 173 444
rect 151 423 173 428
rect 191 439 207 444
rect 191 400 207 423
rect 237 439 263 630
rect 293 646 309 734
rect 339 696 344 712
rect 360 696 365 712
rect 293 625 309 630
rect 344 646 360 696
rect 344 580 360 630
rect 281 564 286 580
rect 302 564 344 580
rect 360 564 365 580
rect 281 486 286 502
rect 302 486 344 502
rect 360 486 365 502
rect 237 423 242 439
rect 258 423 263 439
rect 237 418 263 423
rect 293 439 309 444
rect 293 400 309 423
rect 344 439 360 486
rect 344 418 360 423
rect 0 386 480 400
rect 0 370 117 386
rect 133 370 191 386
rect 207 370 293 386
rect 309 370 480 386
rect 0 356 480 370
rect 117 297 133 338
rect 191 333 207 356
rect 117 276 133 281
rect 151 328 173 333
rect 151 312 154 328
rect 170 312 173 328
rect 191 312 207 317
rect 237 333 263 338
rect 237 317 242 333
rect 258 317 263 333
rect 151 258 173 312
rect 110 179 173 258
rect 193 254 198 270
rect 214 254 219 270
rect 193 235 219 254
rect 117 156 133 161
rect 117 60 133 140
rect 151 141 173 179
rect 193 192 219 211
rect 193 176 198 192
rect 214 176 219 192
rect 237 157 263 317
rect 293 333 309 356
rect 293 312 309 317
rect 344 333 360 338
rect 344 270 360 317
rect 281 254 286 270
rect 302 254 344 270
rect 360 254 365 270
rect 281 176 286 192
rect 302 176 344 192
rect 360 176 365 192
rect 151 125 154 141
rect 170 125 173 141
rect 151 120 173 125
rect 191 126 207 131
rect 117 22 133 44
rect 191 22 207 110
rect 227 126 273 157
rect 227 110 242 126
rect 258 110 273 126
rect 227 105 273 110
rect 293 126 309 131
rect 225 60 251 79
rect 225 44 230 60
rect 246 44 251 60
rect 293 22 309 110
rect 344 126 360 176
rect 344 60 360 110
rect 339 44 344 60
rect 360 44 365 60
rect 0 8 480 22
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 400 8
rect 416 -8 448 8
rect 464 -8 480 8
rect 0 -22 480 -8
<< labels >>
rlabel metal1 110 179 173 258 0 A
port 1 nsew signal input
rlabel metal1 227 105 273 157 0 Y
port 2 nsew signal output
rlabel metal1 0 356 480 400 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -22 480 22 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 0 734 480 778 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 480 756
string LEFclass CORE
string LEFsite exg_site
string LEFsymmetry X Y
<< end >>
