# Stale device cells

Magic's procedures name a device cell after a hash of its parameters. When a .mag file of that name lies in the working folder, for example from an earlier `writeall`, Magic reads it instead of drawing the device. A trial run loaded empty cells this way and reported "Property name parameters is not defined". The core's script saves no .mag file and writes only the GDS, so a run from the project root cannot pick up a stale device.
