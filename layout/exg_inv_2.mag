magic
tech ihp-sg13g2
<< nwell >>
rect 116 223 438 533
<< nmos >>
rect 256 620 269 656
rect 307 620 320 656
rect 256 100 269 136
rect 307 100 320 136
<< pmos >>
rect 256 310 269 446
rect 307 310 320 446
<< ndiff >>
rect 222 646 256 656
rect 222 630 229 646
rect 245 630 256 646
rect 222 620 256 630
rect 269 646 307 656
rect 269 630 280 646
rect 296 630 307 646
rect 269 620 307 630
rect 320 646 354 656
rect 320 630 331 646
rect 347 630 354 646
rect 320 620 354 630
rect 222 126 256 136
rect 222 110 229 126
rect 245 110 256 126
rect 222 100 256 110
rect 269 126 307 136
rect 269 110 280 126
rect 296 110 307 126
rect 269 100 307 110
rect 320 126 354 136
rect 320 110 331 126
rect 347 110 354 126
rect 320 100 354 110
<< pdiff >>
rect 222 439 256 446
rect 222 423 229 439
rect 245 423 256 439
rect 222 386 256 423
rect 222 370 229 386
rect 245 370 256 386
rect 222 333 256 370
rect 222 317 229 333
rect 245 317 256 333
rect 222 310 256 317
rect 269 439 307 446
rect 269 423 280 439
rect 296 423 307 439
rect 269 333 307 423
rect 269 317 280 333
rect 296 317 307 333
rect 269 310 307 317
rect 320 439 354 446
rect 320 423 331 439
rect 347 423 354 439
rect 320 386 354 423
rect 320 370 331 386
rect 347 370 354 386
rect 320 333 354 370
rect 320 317 331 333
rect 347 317 354 333
rect 320 310 354 317
<< ndiffc >>
rect 229 630 245 646
rect 280 630 296 646
rect 331 630 347 646
rect 229 110 245 126
rect 280 110 296 126
rect 331 110 347 126
<< pdiffc >>
rect 229 423 245 439
rect 229 370 245 386
rect 229 317 245 333
rect 280 423 296 439
rect 280 317 296 333
rect 331 423 347 439
rect 331 370 347 386
rect 331 317 347 333
<< psubdiff >>
rect 0 764 528 771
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
rect 464 748 496 764
rect 512 748 528 764
rect 0 741 528 748
rect 0 8 528 15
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
rect 464 -8 496 8
rect 512 -8 528 8
rect 0 -15 528 -8
<< nsubdiff >>
rect 140 502 414 509
rect 140 486 147 502
rect 163 486 234 502
rect 250 486 343 502
rect 359 486 391 502
rect 407 486 414 502
rect 140 479 414 486
rect 140 439 170 479
rect 140 423 147 439
rect 163 423 170 439
rect 140 386 170 423
rect 140 370 147 386
rect 163 370 170 386
rect 140 333 170 370
rect 140 317 147 333
rect 163 317 170 333
rect 140 277 170 317
rect 384 439 414 479
rect 384 423 391 439
rect 407 423 414 439
rect 384 333 414 423
rect 384 317 391 333
rect 407 317 414 333
rect 384 277 414 317
rect 140 270 414 277
rect 140 254 147 270
rect 163 254 234 270
rect 250 254 343 270
rect 359 254 391 270
rect 407 254 414 270
rect 140 247 414 254
<< ptapdiff >>
rect 140 712 414 719
rect 140 696 147 712
rect 163 696 190 712
rect 206 696 280 712
rect 296 696 391 712
rect 407 696 414 712
rect 140 689 414 696
rect 140 664 170 689
rect 140 648 147 664
rect 163 648 170 664
rect 384 664 414 689
rect 140 616 170 648
rect 140 600 147 616
rect 163 600 170 616
rect 384 648 391 664
rect 407 648 414 664
rect 384 616 414 648
rect 384 600 391 616
rect 407 600 414 616
rect 140 587 170 600
rect 384 587 414 600
rect 140 580 414 587
rect 140 564 147 580
rect 163 564 234 580
rect 250 564 343 580
rect 359 564 391 580
rect 407 564 414 580
rect 140 557 414 564
rect 140 192 414 199
rect 140 176 147 192
rect 163 176 234 192
rect 250 176 343 192
rect 359 176 391 192
rect 407 176 414 192
rect 140 169 414 176
rect 140 156 170 169
rect 384 156 414 169
rect 140 140 147 156
rect 163 140 170 156
rect 140 108 170 140
rect 384 140 391 156
rect 407 140 414 156
rect 140 92 147 108
rect 163 92 170 108
rect 384 108 414 140
rect 140 67 170 92
rect 384 92 391 108
rect 407 92 414 108
rect 384 67 414 92
rect 140 60 414 67
rect 140 44 147 60
rect 163 44 190 60
rect 206 44 280 60
rect 296 44 391 60
rect 407 44 414 60
rect 140 37 414 44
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
rect 496 748 512 764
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
rect 496 -8 512 8
<< nsubdiffcont >>
rect 147 486 163 502
rect 234 486 250 502
rect 343 486 359 502
rect 391 486 407 502
rect 147 423 163 439
rect 147 370 163 386
rect 147 317 163 333
rect 391 423 407 439
rect 391 317 407 333
rect 147 254 163 270
rect 234 254 250 270
rect 343 254 359 270
rect 391 254 407 270
<< ptapdiffcont >>
rect 147 696 163 712
rect 190 696 206 712
rect 280 696 296 712
rect 391 696 407 712
rect 147 648 163 664
rect 147 600 163 616
rect 391 648 407 664
rect 391 600 407 616
rect 147 564 163 580
rect 234 564 250 580
rect 343 564 359 580
rect 391 564 407 580
rect 147 176 163 192
rect 234 176 250 192
rect 343 176 359 192
rect 391 176 407 192
rect 147 140 163 156
rect 391 140 407 156
rect 147 92 163 108
rect 391 92 407 108
rect 147 44 163 60
rect 190 44 206 60
rect 280 44 296 60
rect 391 44 407 60
<< poly >>
rect 256 656 269 674
rect 307 656 320 674
rect 185 631 215 638
rect 185 615 192 631
rect 208 615 215 631
rect 185 613 215 615
rect 256 613 269 620
rect 307 613 320 620
rect 185 600 320 613
rect 185 453 320 466
rect 185 444 215 453
rect 256 446 269 453
rect 307 446 320 453
rect 185 428 192 444
rect 208 428 215 444
rect 185 421 215 428
rect 185 328 215 335
rect 185 312 192 328
rect 208 312 215 328
rect 185 303 215 312
rect 256 303 269 310
rect 307 303 320 310
rect 185 290 320 303
rect 185 143 320 156
rect 185 141 215 143
rect 185 125 192 141
rect 208 125 215 141
rect 256 136 269 143
rect 307 136 320 143
rect 185 118 215 125
rect 256 82 269 100
rect 307 82 320 100
<< polycont >>
rect 192 615 208 631
rect 192 428 208 444
rect 192 312 208 328
rect 192 125 208 141
<< metal1 >>
rect 0 764 528 778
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
rect 464 748 496 764
rect 512 748 528 764
rect 0 734 528 748
rect 147 712 163 734
rect 142 696 147 712
rect 163 696 190 712
rect 206 696 211 712
rect 147 664 163 696
rect 147 616 163 648
rect 229 646 245 734
rect 263 712 313 713
rect 263 696 280 712
rect 296 696 313 712
rect 263 695 313 696
rect 147 580 163 600
rect 183 631 209 636
rect 183 615 192 631
rect 208 615 209 631
rect 229 625 245 630
rect 275 646 301 651
rect 275 630 280 646
rect 296 630 301 646
rect 142 564 147 580
rect 163 564 165 580
rect 147 559 163 564
rect 147 502 163 507
rect 142 486 147 502
rect 163 486 165 502
rect 147 439 163 486
rect 183 444 209 615
rect 227 580 257 587
rect 227 564 234 580
rect 250 564 257 580
rect 227 557 257 564
rect 227 502 257 509
rect 227 486 234 502
rect 250 486 257 502
rect 227 479 257 486
rect 183 428 192 444
rect 208 428 209 444
rect 183 423 209 428
rect 229 439 245 444
rect 147 418 163 423
rect 229 400 245 423
rect 275 439 301 630
rect 331 646 347 734
rect 365 696 391 712
rect 407 696 412 712
rect 331 625 347 630
rect 391 664 407 696
rect 391 616 407 648
rect 391 580 407 600
rect 319 564 343 580
rect 359 564 391 580
rect 407 564 412 580
rect 391 502 407 507
rect 319 486 343 502
rect 359 486 391 502
rect 407 486 412 502
rect 275 423 280 439
rect 296 423 301 439
rect 275 418 301 423
rect 331 439 347 444
rect 331 400 347 423
rect 391 439 407 486
rect 391 418 407 423
rect 0 386 528 400
rect 0 370 147 386
rect 163 370 229 386
rect 245 370 331 386
rect 347 370 528 386
rect 0 356 528 370
rect 147 333 163 338
rect 229 333 245 356
rect 147 270 163 317
rect 183 328 209 333
rect 183 312 192 328
rect 208 312 209 328
rect 229 312 245 317
rect 275 333 301 338
rect 275 317 280 333
rect 296 317 301 333
rect 142 254 147 270
rect 163 254 165 270
rect 147 249 163 254
rect 147 192 163 197
rect 142 176 147 192
rect 163 176 165 192
rect 147 156 163 176
rect 147 108 163 140
rect 183 141 209 312
rect 227 270 257 277
rect 227 254 234 270
rect 250 254 257 270
rect 227 247 257 254
rect 227 192 257 199
rect 227 176 234 192
rect 250 176 257 192
rect 227 169 257 176
rect 183 125 192 141
rect 208 125 209 141
rect 183 120 209 125
rect 229 126 245 131
rect 147 60 163 92
rect 142 44 147 60
rect 163 44 190 60
rect 206 44 211 60
rect 147 22 163 44
rect 229 22 245 110
rect 275 126 301 317
rect 331 333 347 356
rect 331 312 347 317
rect 391 333 407 338
rect 391 270 407 317
rect 319 254 343 270
rect 359 254 391 270
rect 407 254 412 270
rect 391 249 407 254
rect 319 176 343 192
rect 359 176 391 192
rect 407 176 412 192
rect 391 156 407 176
rect 275 110 280 126
rect 296 110 301 126
rect 275 105 301 110
rect 331 126 347 131
rect 263 60 313 61
rect 263 44 280 60
rect 296 44 313 60
rect 263 43 313 44
rect 331 22 347 110
rect 391 108 407 140
rect 391 60 407 92
rect 365 44 391 60
rect 407 44 412 60
rect 0 8 528 22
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
rect 464 -8 496 8
rect 512 -8 528 8
rect 0 -22 528 -8
<< labels >>
rlabel metal1 183 120 209 333 0 A
port 1 nsew signal input
rlabel metal1 275 105 301 338 0 Y
port 2 nsew signal output
rlabel metal1 0 356 528 400 0 VDD
port 3 nsew power bidirectional
rlabel metal1 0 -22 528 22 0 VSS
port 4 nsew ground bidirectional
rlabel metal1 0 734 528 778 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 528 756
string LEFclass CORE
string LEFsite exg_site
string LEFsymmetry X Y
<< end >>
