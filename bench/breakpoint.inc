* the loop's break in the feedback wire, for double injection (Tian's method): the voltage source in
* series and the current source into the amplifier's side, both at 0 V and 0 A dc, so the loop stays
* closed at dc; a deck gives one of them ac 1 at a time
vinject inn out dc 0 ac 0
iinject 0 inn dc 0 ac 0
