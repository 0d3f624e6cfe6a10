# Layout: "Box.destroy: already destroyed!" on every run

Each placed rfnmos printed the warning four times. The kit's RF MOS PCell merges its gate stripes
with dbLayerOrList, which frees the first stripe of the list once merged, and then frees every stripe
of the list in its own loop, so the first one is released twice. The warning came from the second
release.

The kit stays as installed. layout/common.py wraps the kit's Box.destroy so that a box already
released is left alone, and the layouts come out as before with no warning.
