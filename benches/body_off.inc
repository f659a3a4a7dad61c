* MOSFETs without their body resistors

* The kit's cards set rbodymod = 1, which adds three body nodes to each device and doubles the
* equations. In the whole modulator they changed no decision and not integ1's charge, at three
* corners, and a run without them costs 0.87 to 0.94 of the CPU (design notes). The names come
* from this run's own expanded netlist, 200 at a time because a control variable holds no more,
* so the list survives a block's extraction.
.control
listing expand > listing.txt
let mosfets = `sh $ROOT/benches/mosfets.sh listing.txt`
let group = 0
while group * 200 < mosfets
  set devices = ( `sh $ROOT/benches/mosfets.sh listing.txt $&group` )
  foreach device $devices
    alter $device rbodymod=0
  end
  let group = group + 1
end
echo body resistors off in $&mosfets MOSFETs
.endc
