# Octature phase order

The first .ac run of the octature network at tt gave phases that advanced by 45 degrees from PH0 to PH7 instead of lagging, so the Q mixer would have seen its commutation 90 degrees early at 2.44 GHz and the wanted and image sidebands would have changed places. The cause was the capacitor of each polyphase branch taken from the input one phase behind. Each branch now takes its capacitor from the input one phase ahead, and the same run gives PH0 to PH7 lagging in steps of 44 to 47 degrees.
