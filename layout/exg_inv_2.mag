magic
tech ihp-sg13g2
<< nwell >>
rect 114 223 436 533
<< nmos >>
rect 254 620 267 656
rect 305 620 318 656
rect 254 100 267 136
rect 305 100 318 136
<< pmos >>
rect 254 310 267 446
rect 305 310 318 446
<< ndiff >>
rect 220 646 254 656
rect 220 630 227 646
rect 243 630 254 646
rect 220 620 254 630
rect 267 646 305 656
rect 267 630 278 646
rect 294 630 305 646
rect 267 620 305 630
rect 318 646 352 656
rect 318 630 329 646
rect 345 630 352 646
rect 318 620 352 630
rect 220 126 254 136
rect 220 110 227 126
rect 243 110 254 126
rect 220 100 254 110
rect 267 126 305 136
rect 267 110 278 126
rect 294 110 305 126
rect 267 100 305 110
rect 318 126 352 136
rect 318 110 329 126
rect 345 110 352 126
rect 318 100 352 110
<< pdiff >>
rect 220 439 254 446
rect 220 423 227 439
rect 243 423 254 439
rect 220 386 254 423
rect 220 370 227 386
rect 243 370 254 386
rect 220 333 254 370
rect 220 317 227 333
rect 243 317 254 333
rect 220 310 254 317
rect 267 439 305 446
rect 267 423 278 439
rect 294 423 305 439
rect 267 333 305 423
rect 267 317 278 333
rect 294 317 305 333
rect 267 310 305 317
rect 318 439 352 446
rect 318 423 329 439
rect 345 423 352 439
rect 318 386 352 423
rect 318 370 329 386
rect 345 370 352 386
rect 318 333 352 370
rect 318 317 329 333
rect 345 317 352 333
rect 318 310 352 317
<< ndiffc >>
rect 227 630 243 646
rect 278 630 294 646
rect 329 630 345 646
rect 227 110 243 126
rect 278 110 294 126
rect 329 110 345 126
<< pdiffc >>
rect 227 423 243 439
rect 227 370 243 386
rect 227 317 243 333
rect 278 423 294 439
rect 278 317 294 333
rect 329 423 345 439
rect 329 370 345 386
rect 329 317 345 333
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
rect 138 502 412 509
rect 138 486 145 502
rect 161 486 232 502
rect 248 486 341 502
rect 357 486 389 502
rect 405 486 412 502
rect 138 479 412 486
rect 138 439 168 479
rect 138 423 145 439
rect 161 423 168 439
rect 138 386 168 423
rect 138 370 145 386
rect 161 370 168 386
rect 138 333 168 370
rect 138 317 145 333
rect 161 317 168 333
rect 138 277 168 317
rect 382 439 412 479
rect 382 423 389 439
rect 405 423 412 439
rect 382 333 412 423
rect 382 317 389 333
rect 405 317 412 333
rect 382 277 412 317
rect 138 270 412 277
rect 138 254 145 270
rect 161 254 232 270
rect 248 254 341 270
rect 357 254 389 270
rect 405 254 412 270
rect 138 247 412 254
<< ptapdiff >>
rect 138 712 412 719
rect 138 696 145 712
rect 161 696 188 712
rect 204 696 278 712
rect 294 696 389 712
rect 405 696 412 712
rect 138 689 412 696
rect 138 664 168 689
rect 138 648 145 664
rect 161 648 168 664
rect 382 664 412 689
rect 138 616 168 648
rect 138 600 145 616
rect 161 600 168 616
rect 382 648 389 664
rect 405 648 412 664
rect 382 616 412 648
rect 382 600 389 616
rect 405 600 412 616
rect 138 587 168 600
rect 382 587 412 600
rect 138 580 412 587
rect 138 564 145 580
rect 161 564 232 580
rect 248 564 341 580
rect 357 564 389 580
rect 405 564 412 580
rect 138 557 412 564
rect 138 192 412 199
rect 138 176 145 192
rect 161 176 232 192
rect 248 176 341 192
rect 357 176 389 192
rect 405 176 412 192
rect 138 169 412 176
rect 138 156 168 169
rect 382 156 412 169
rect 138 140 145 156
rect 161 140 168 156
rect 138 108 168 140
rect 382 140 389 156
rect 405 140 412 156
rect 138 92 145 108
rect 161 92 168 108
rect 382 108 412 140
rect 138 67 168 92
rect 382 92 389 108
rect 405 92 412 108
rect 382 67 412 92
rect 138 60 412 67
rect 138 44 145 60
rect 161 44 188 60
rect 204 44 278 60
rect 294 44 389 60
rect 405 44 412 60
rect 138 37 412 44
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
rect 145 486 161 502
rect 232 486 248 502
rect 341 486 357 502
rect 389 486 405 502
rect 145 423 161 439
rect 145 370 161 386
rect 145 317 161 333
rect 389 423 405 439
rect 389 317 405 333
rect 145 254 161 270
rect 232 254 248 270
rect 341 254 357 270
rect 389 254 405 270
<< ptapdiffcont >>
rect 145 696 161 712
rect 188 696 204 712
rect 278 696 294 712
rect 389 696 405 712
rect 145 648 161 664
rect 145 600 161 616
rect 389 648 405 664
rect 389 600 405 616
rect 145 564 161 580
rect 232 564 248 580
rect 341 564 357 580
rect 389 564 405 580
rect 145 176 161 192
rect 232 176 248 192
rect 341 176 357 192
rect 389 176 405 192
rect 145 140 161 156
rect 389 140 405 156
rect 145 92 161 108
rect 389 92 405 108
rect 145 44 161 60
rect 188 44 204 60
rect 278 44 294 60
rect 389 44 405 60
<< poly >>
rect 254 656 267 674
rect 305 656 318 674
rect 183 631 213 638
rect 183 615 190 631
rect 206 615 213 631
rect 183 613 213 615
rect 254 613 267 620
rect 305 613 318 620
rect 183 600 318 613
rect 183 453 318 466
rect 183 444 213 453
rect 254 446 267 453
rect 305 446 318 453
rect 183 428 190 444
rect 206 428 213 444
rect 183 421 213 428
rect 183 328 213 335
rect 183 312 190 328
rect 206 312 213 328
rect 183 303 213 312
rect 254 303 267 310
rect 305 303 318 310
rect 183 290 318 303
rect 183 143 318 156
rect 183 141 213 143
rect 183 125 190 141
rect 206 125 213 141
rect 254 136 267 143
rect 305 136 318 143
rect 183 118 213 125
rect 254 82 267 100
rect 305 82 318 100
<< polycont >>
rect 190 615 206 631
rect 190 428 206 444
rect 190 312 206 328
rect 190 125 206 141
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
rect 145 712 161 734
rect 140 696 145 712
rect 161 696 188 712
rect 204 696 209 712
rect 145 664 161 696
rect 145 616 161 648
rect 227 646 243 734
rect 261 712 311 713
rect 261 696 278 712
rect 294 696 311 712
rect 261 695 311 696
rect 145 580 161 600
rect 181 631 207 636
rect 181 615 190 631
rect 206 615 207 631
rect 227 625 243 630
rect 273 646 299 651
rect 273 630 278 646
rect 294 630 299 646
rect 140 564 145 580
rect 161 564 163 580
rect 145 559 161 564
rect 145 502 161 507
rect 140 486 145 502
rect 161 486 163 502
rect 145 439 161 486
rect 181 444 207 615
rect 225 580 255 587
rect 225 564 232 580
rect 248 564 255 580
rect 225 557 255 564
rect 225 502 255 509
rect 225 486 232 502
rect 248 486 255 502
rect 225 479 255 486
rect 181 428 190 444
rect 206 428 207 444
rect 181 423 207 428
rect 227 439 243 444
rect 145 418 161 423
rect 227 400 243 423
rect 273 439 299 630
rect 329 646 345 734
rect 363 696 389 712
rect 405 696 410 712
rect 329 625 345 630
rect 389 664 405 696
rect 389 616 405 648
rect 389 580 405 600
rect 317 564 341 580
rect 357 564 389 580
rect 405 564 410 580
rect 389 502 405 507
rect 317 486 341 502
rect 357 486 389 502
rect 405 486 410 502
rect 273 423 278 439
rect 294 423 299 439
rect 273 418 299 423
rect 329 439 345 444
rect 329 400 345 423
rect 389 439 405 486
rect 389 418 405 423
rect 0 386 528 400
rect 0 370 145 386
rect 161 370 227 386
rect 243 370 329 386
rect 345 370 528 386
rect 0 356 528 370
rect 145 333 161 338
rect 227 333 243 356
rect 145 270 161 317
rect 181 328 207 333
rect 181 312 190 328
rect 206 312 207 328
rect 227 312 243 317
rect 273 333 299 338
rect 273 317 278 333
rect 294 317 299 333
rect 140 254 145 270
rect 161 254 163 270
rect 145 249 161 254
rect 145 192 161 197
rect 140 176 145 192
rect 161 176 163 192
rect 145 156 161 176
rect 145 108 161 140
rect 181 141 207 312
rect 225 270 255 277
rect 225 254 232 270
rect 248 254 255 270
rect 225 247 255 254
rect 225 192 255 199
rect 225 176 232 192
rect 248 176 255 192
rect 225 169 255 176
rect 181 125 190 141
rect 206 125 207 141
rect 181 120 207 125
rect 227 126 243 131
rect 145 60 161 92
rect 140 44 145 60
rect 161 44 188 60
rect 204 44 209 60
rect 145 22 161 44
rect 227 22 243 110
rect 273 126 299 317
rect 329 333 345 356
rect 329 312 345 317
rect 389 333 405 338
rect 389 270 405 317
rect 317 254 341 270
rect 357 254 389 270
rect 405 254 410 270
rect 389 249 405 254
rect 317 176 341 192
rect 357 176 389 192
rect 405 176 410 192
rect 389 156 405 176
rect 273 110 278 126
rect 294 110 299 126
rect 273 105 299 110
rect 329 126 345 131
rect 261 60 311 61
rect 261 44 278 60
rect 294 44 311 60
rect 261 43 311 44
rect 329 22 345 110
rect 389 108 405 140
rect 389 60 405 92
rect 363 44 389 60
rect 405 44 410 60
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
rlabel metal1 181 120 207 333 0 A
port 1 nsew signal input
rlabel metal1 273 105 299 338 0 Y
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
