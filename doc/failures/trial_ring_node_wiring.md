# Trial ring node above its 12 fF budget

The trial extraction of one ring node (the ring core layout document, section Trial extraction) gave 16.31 fF of wiring with the stages in one row, 13.68 fF with the stages two by two, and 13.35 fF two by two with the stage's keeper outputs facing the axis (`make trial`, commit 9498c32). The stage is to be sized against at most 12 fF, and the plan expected about 13 fF for a two-pitch link.

## Cause

About 9 fF of the node is inside the cells, mostly the stage output (5.9 to 6.0 fF). Its metal3 stub runs from the p band to the bottom edge across every lane track, and a lane segment of 3 to 4.7 um joins it to the other half's keeper gate. The link adds 0.11 fF per um of track plus about 1.2 fF of stubs and vias. The longest link is also longer than a whole number of pitches, since `outp` and `inn` sit in opposite halves of the stage: 54.08 um in one row and 30.82 um two by two at a 23.26 um pitch. Even without neighbour tracks beside the link, the two-by-two trials give 12.56 and 12.26 fF.

## Fix

Not found within the three tries. Getting below 12 fF needs a stage whose output leaves on a shorter wire (`outp` and `inn` in the same half, or the keeper pair drawn across the axis without the lane segment), or a link shorter than one column pitch. The stage is to be resized first, which changes its own part, so the trial has to be run again on the resized stage.
