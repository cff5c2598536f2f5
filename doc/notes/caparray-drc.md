# Magic rules met while drawing the array and the CMFB

Three rules stopped the first cuts in Magic's own DRC, which the layout scripts print at the end of their logs (`make layout`, build/layout/CELL.log).

A via4 placed on a MIM top plate fails ("can't overlap those layers"), because the plate's metal4 lies on the MIM contact of the generated cell. Top-plate wiring therefore leaves the plate on metal4 and steps up to metal5 just outside the capacitor, and a unit whose track is the nearest one in its channel needs no metal5 at all.

Metal3 that is not part of a capacitor's bottom plate must keep 1.34 µm from the MIM layer (capm.11). In the array this set the column pitch: four 0.4 µm bottom-plate tracks at a 0.8 µm pitch, starting 0.6 µm from the contact side of one unit, end 1.74 µm short of the next unit's MIM at a pitch of 16.8 µm. In the CMFB it set the gap between the Cc and Cs bottom plates and keeps the metal3 riser of each Cs top plate 1.4 µm below the capacitor.

In Magic a via drawn as a contact type already includes its minimum enclosure, and both metals must still extend by a further 0.03 µm in one direction (via.5a, met2.5, met3.4 and the like). Every via is now drawn inside a larger landing pad of both metals: via1 0.26 µm in 0.4 µm pads, via2 0.28 µm in a 0.4 µm riser and 0.5 µm pad, via3 inside tracks that run past it, and via4 1.2 µm under 1.6 µm of metal5. After these changes both cells have no DRC error in Magic or in the kit's KLayout deck (`signoff run signoff/caparray.toml` and `signoff run signoff/cmfb.toml`).
