# Planted trunk fault that stopped the loopback bench

The first planted wiring fault wrote the trunk from the receive pad to the slicers in nm (35000) where the floorplan's lengths are in µm. The trunk became 23 kΩ and 6.2 pF, the slicer input no longer crossed vdd/2, and the loopback bench stopped at its deskew sweep with "no sampling edge follows a data transition". The clean-clone CI run counted that as an error of the bench at every corner, not as a row that went from pass to fail, so the fault was not caught and the faults check failed.

The fault now types the trunk as 350 µm, a tenfold slip. The bench still finds its sampling edges and measures a narrower eye: 144.9 mV at ss against the 200 mV of loopback_eye_height, and 324.8 mV at tt (`signoff sim signoff/lane.toml loopback` on a patched copy, 133 bits compared at each corner). A planted wiring fault must leave the bench able to measure, so that a row judges it.
