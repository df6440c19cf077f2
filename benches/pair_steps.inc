* breakpoints for the pair fixture's decision windows
* After each breakpoint ngspice cuts the step to a tenth of the gap to the next one, so corners 0.9 ns
* apart hold the steps under 0.5 ns and corners 0.4 ns apart hold them at 0.2 ns or less. Each source
* gives four corners a cycle. As written, the fine corners run 21.6 ns from each clock rise and the
* sharp ones fall on vfine0's, which is what the pattern bench uses. benches/pair.sp places both
* windows on each pass's own sae times with alter.

* fine window
vfine0 fine0 0 pulse(0 1 50n 0.9n 0.9n 0.9n 100n)
vfine1 fine1 0 pulse(0 1 53.6n 0.9n 0.9n 0.9n 100n)
vfine2 fine2 0 pulse(0 1 57.2n 0.9n 0.9n 0.9n 100n)
vfine3 fine3 0 pulse(0 1 60.8n 0.9n 0.9n 0.9n 100n)
vfine4 fine4 0 pulse(0 1 64.4n 0.9n 0.9n 0.9n 100n)
vfine5 fine5 0 pulse(0 1 68n 0.9n 0.9n 0.9n 100n)
vfine6 fine6 0 pulse(0 1 68n 0.9n 0.9n 0.9n 100n)
vfine7 fine7 0 pulse(0 1 68n 0.9n 0.9n 0.9n 100n)
rfine0 fine0 0 1meg
rfine1 fine1 0 1meg
rfine2 fine2 0 1meg
rfine3 fine3 0 1meg
rfine4 fine4 0 1meg
rfine5 fine5 0 1meg
rfine6 fine6 0 1meg
rfine7 fine7 0 1meg

* sharp window, corners 0.4 ns apart across the sae edge when placed
vsharp0 sharp0 0 pulse(0 1 50n 0.9n 0.9n 0.9n 100n)
vsharp1 sharp1 0 pulse(0 1 50n 0.9n 0.9n 0.9n 100n)
vsharp2 sharp2 0 pulse(0 1 50n 0.9n 0.9n 0.9n 100n)
vsharp3 sharp3 0 pulse(0 1 50n 0.9n 0.9n 0.9n 100n)
vsharp4 sharp4 0 pulse(0 1 50n 0.9n 0.9n 0.9n 100n)
vsharp5 sharp5 0 pulse(0 1 50n 0.9n 0.9n 0.9n 100n)
vsharp6 sharp6 0 pulse(0 1 50n 0.9n 0.9n 0.9n 100n)
vsharp7 sharp7 0 pulse(0 1 50n 0.9n 0.9n 0.9n 100n)
rsharp0 sharp0 0 1meg
rsharp1 sharp1 0 1meg
rsharp2 sharp2 0 1meg
rsharp3 sharp3 0 1meg
rsharp4 sharp4 0 1meg
rsharp5 sharp5 0 1meg
rsharp6 sharp6 0 1meg
rsharp7 sharp7 0 1meg
