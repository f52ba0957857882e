magic
tech sky130A
magscale 1 2
timestamp 0
<< nbase >>
rect 86 86 594 594
<< pdiff >>
rect 272 391 408 408
rect 272 289 289 391
rect 391 289 408 391
rect 272 272 408 289
<< pdiffc >>
rect 289 289 391 391
<< nsubdiff >>
rect 122 534 558 558
rect 122 146 146 534
rect 534 146 558 534
rect 122 122 558 146
rect 180 476 500 500
rect 180 204 204 476
rect 476 204 500 476
rect 180 180 500 204
<< nsubdiffcont >>
rect 146 500 534 534
rect 146 180 180 500
rect 500 180 534 500
rect 146 146 534 180
<< locali >>
rect 307 550 373 680
rect 130 534 550 550
rect 0 307 130 373
rect 130 146 146 534
rect 534 146 550 534
rect 550 307 680 373
rect 130 130 550 146
rect 307 0 373 130
rect 180 484 500 500
rect 180 196 196 484
rect 484 196 500 484
rect 180 180 500 196
rect 273 391 407 407
rect 273 289 289 391
rect 391 289 407 391
rect 273 273 407 289
<< viali >>
rect 306 306 374 374
<< metal1 >>
rect 273 374 407 407
rect 273 306 306 374
rect 374 306 407 374
rect 273 273 407 306
<< via1 >>
rect 306 306 374 374
<< metal2 >>
rect 273 374 407 407
rect 273 306 306 374
rect 374 306 407 374
rect 273 273 407 306
<< end >>
