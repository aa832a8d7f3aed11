# Port label off its metal

## What failed

LVS of a trial cell found a port that lacked one source/drain of a strapped nfet row. The same drains appeared as an unmatched net of the layout.

## Cause

The label's text point lay beside the met2 strap it was meant to name, on a pin shape that only partly overlapped the strap. Magic attached the port to the pin shape alone, so the strap stayed an unnamed net.

## Fix

Every port is labelled with the rectangle of its own metal (the strap, rail or gate strap that the drawing function returns), so the text point always lies on the net.
