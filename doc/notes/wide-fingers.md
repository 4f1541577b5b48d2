# Wide fingers in the sg13_lv models

The first OTA drew 47 uA of tail current where the 64:1 mirror should have given 0.64 mA. The tail had fingers of 24 um and its bias diode had fingers of 6 um.

The sg13_lv_pmos model does not scale with finger width. At a fixed bias the current per micron holds up to about 15 um per finger and collapses above it (a 768 um device with one finger carries nanoamperes). The sg13_lv_nmos model shows a strong narrow-width effect in the other direction, about twice the current per micron at 10 um fingers as at 1 um.

We now keep every finger at 6 um or less and build each mirror or replica from whole fingers of the device it copies, so the ratios are set by finger count alone. The gm/ID tables are taken at 10 um and one finger, so a narrow finger needs a little more gate voltage than the table says.
