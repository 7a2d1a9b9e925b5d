# Output mirror changes that cost headroom or start-up speed

The output mirror M11/M12 gives about 17 ppm of the shared-line flicker at tt. Drawn at 64/16 um (strong inversion) it lowered the stage current by 11 to 13% at ss_cold, because the lower `pr` pushed the follower M10 towards triode. Drawn at 128/8 um (the present W/L, four times the area) and at 96/6 um it kept the current, but the larger gate on `pr` slowed the kick's recovery, and the 5% settling at code 0 and ss_cold took 1.1 to 1.2 us against 1 us. The mirror stays at 64/4 um.
