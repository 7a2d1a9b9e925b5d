# Start-up that never let go

In the first start-up the sense node drove the kick devices directly, with a sense device of two unit widths against a pull-up of W = 0.42 um, L = 4 um. At ff_hot the pull-up outran the sense device even at the final `vbias`, so the sense node sat at 0.27 V, the kick devices stayed partly on, and the prototype bias never settled within 2 us (82 uA on the stage current instead of about 55 uA).

The sense device is now four unit widths, the pull-up has L = 10 um, and two inverters stand between the sense node and `kick`. The same prototype settled to 55.5 uA at ff_hot with the kick fully off, and the `bias` bench settles at every corner we ran.
