energy bench for wi_detff_1 against sg13g2_dfrbp_1
* energy: supply energy of each flip-flop and of its drivers beyond their unloaded twins, per bit
* written by benches/make_energy.py; do not edit
* wi_detff_1, 5 % activity
vcdet05 cdet05 0 pwl(0 '0*vdd' 5.0000n '0*vdd' 5.0500n '1*vdd' 10.0000n '1*vdd' 10.0500n '0*vdd' 15.0000n '0*vdd' 15.0500n '1*vdd' 20.0000n '1*vdd' 20.0500n '0*vdd' 25.0000n '0*vdd' 25.0500n '1*vdd' 30.0000n '1*vdd' 30.0500n '0*vdd' 35.0000n '0*vdd' 35.0500n '1*vdd' 40.0000n '1*vdd' 40.0500n '0*vdd' 45.0000n '0*vdd' 45.0500n '1*vdd' 50.0000n '1*vdd' 50.0500n '0*vdd' 55.0000n '0*vdd' 55.0500n '1*vdd' 60.0000n '1*vdd' 60.0500n '0*vdd' 65.0000n '0*vdd' 65.0500n '1*vdd' 70.0000n '1*vdd' 70.0500n '0*vdd' 75.0000n '0*vdd' 75.0500n '1*vdd' 80.0000n '1*vdd' 80.0500n '0*vdd' 85.0000n '0*vdd' 85.0500n '1*vdd' 90.0000n '1*vdd' 90.0500n '0*vdd' 95.0000n '0*vdd' 95.0500n '1*vdd' 100.0000n '1*vdd' 100.0500n '0*vdd' 105.0000n '0*vdd' 105.0500n '1*vdd' 110.0000n '1*vdd' 110.0500n '0*vdd' 115.0000n '0*vdd' 115.0500n '1*vdd' 120.0000n '1*vdd' 120.0500n '0*vdd' 125.0000n '0*vdd' 125.0500n '1*vdd' 130.0000n '1*vdd' 130.0500n '0*vdd' 135.0000n '0*vdd' 135.0500n '1*vdd' 140.0000n '1*vdd' 140.0500n '0*vdd' 145.0000n '0*vdd' 145.0500n '1*vdd' 150.0000n '1*vdd' 150.0500n '0*vdd' 155.0000n '0*vdd' 155.0500n '1*vdd' 160.0000n '1*vdd' 160.0500n '0*vdd' 165.0000n '0*vdd' 165.0500n '1*vdd' 170.0000n '1*vdd' 170.0500n '0*vdd' 175.0000n '0*vdd' 175.0500n '1*vdd' 180.0000n '1*vdd' 180.0500n '0*vdd' 185.0000n '0*vdd' 185.0500n '1*vdd' 190.0000n '1*vdd' 190.0500n '0*vdd' 195.0000n '0*vdd' 195.0500n '1*vdd' 200.0000n '1*vdd' 200.0500n '0*vdd' 205.0000n '0*vdd' 205.0500n '1*vdd' 210.0000n '1*vdd' 210.0500n '0*vdd' 215.0000n '0*vdd' 215.0500n '1*vdd' 220.0000n '1*vdd' 220.0500n '0*vdd' 225.0000n '0*vdd' 225.0500n '1*vdd' 230.0000n '1*vdd' 230.0500n '0*vdd' 235.0000n '0*vdd' 235.0500n '1*vdd' 240.0000n '1*vdd' 240.0500n '0*vdd' 245.0000n '0*vdd' 245.0500n '1*vdd' 250.0000n '1*vdd' 250.0500n '0*vdd' 255.0000n '0*vdd' 255.0500n '1*vdd' 260.0000n '1*vdd' 260.0500n '0*vdd' 265.0000n '0*vdd' 265.0500n '1*vdd' 270.0000n '1*vdd' 270.0500n '0*vdd' 275.0000n '0*vdd' 275.0500n '1*vdd' 280.0000n '1*vdd' 280.0500n '0*vdd' 285.0000n '0*vdd' 285.0500n '1*vdd' 290.0000n '1*vdd' 290.0500n '0*vdd' 295.0000n '0*vdd' 295.0500n '1*vdd' 300.0000n '1*vdd' 300.0500n '0*vdd' 305.0000n '0*vdd' 305.0500n '1*vdd' 310.0000n '1*vdd' 310.0500n '0*vdd' 315.0000n '0*vdd' 315.0500n '1*vdd' 320.0000n '1*vdd' 320.0500n '0*vdd' 325.0000n '0*vdd' 325.0500n '1*vdd' 330.0000n '1*vdd' 330.0500n '0*vdd' 335.0000n '0*vdd' 335.0500n '1*vdd' 340.0000n '1*vdd' 340.0500n '0*vdd' 345.0000n '0*vdd' 345.0500n '1*vdd' 350.0000n '1*vdd' 350.0500n '0*vdd' 355.0000n '0*vdd' 355.0500n '1*vdd' 360.0000n '1*vdd' 360.0500n '0*vdd' 365.0000n '0*vdd' 365.0500n '1*vdd' 370.0000n '1*vdd' 370.0500n '0*vdd' 375.0000n '0*vdd' 375.0500n '1*vdd' 380.0000n '1*vdd' 380.0500n '0*vdd' 385.0000n '0*vdd' 385.0500n '1*vdd' 390.0000n '1*vdd' 390.0500n '0*vdd' 395.0000n '0*vdd' 395.0500n '1*vdd' 400.0000n '1*vdd' 400.0500n '0*vdd' 405.0000n '0*vdd' 405.0500n '1*vdd' 410.0000n '1*vdd' 410.0500n '0*vdd' 415.0000n '0*vdd' 415.0500n '1*vdd' 420.0000n '1*vdd' 420.0500n '0*vdd' 425.0000n '0*vdd' 425.0500n '1*vdd' 430.0000n '1*vdd' 430.0500n '0*vdd' 435.0000n '0*vdd' 435.0500n '1*vdd' 440.0000n '1*vdd' 440.0500n '0*vdd' 445.0000n '0*vdd' 445.0500n '1*vdd' 450.0000n '1*vdd' 450.0500n '0*vdd' 455.0000n '0*vdd' 455.0500n '1*vdd' 460.0000n '1*vdd' 460.0500n '0*vdd' 465.0000n '0*vdd' 465.0500n '1*vdd' 470.0000n '1*vdd' 470.0500n '0*vdd' 475.0000n '0*vdd' 475.0500n '1*vdd' 480.0000n '1*vdd' 480.0500n '0*vdd' 485.0000n '0*vdd' 485.0500n '1*vdd' 490.0000n '1*vdd' 490.0500n '0*vdd' 495.0000n '0*vdd' 495.0500n '1*vdd' 500.0000n '1*vdd' 500.0500n '0*vdd' 505.0000n '0*vdd' 505.0500n '1*vdd' 510.0000n '1*vdd' 510.0500n '0*vdd')
vddet05 ddet05 0 pwl(0 '1*vdd' 127.5000n '1*vdd' 127.5500n '0*vdd' 172.5000n '0*vdd' 172.5500n '1*vdd' 222.5000n '1*vdd' 222.5500n '0*vdd' 252.5000n '0*vdd' 252.5500n '1*vdd' 317.5000n '1*vdd' 317.5500n '0*vdd' 342.5000n '0*vdd' 342.5500n '1*vdd' 402.5000n '1*vdd' 402.5500n '0*vdd' 427.5000n '0*vdd' 427.5500n '1*vdd' 452.5000n '1*vdd' 452.5500n '0*vdd' 467.5000n '0*vdd' 467.5500n '1*vdd' 502.5000n '1*vdd' 502.5500n '0*vdd')
vsdet05 vsdet05 0 {vdd}
vbcdet05 vbcdet05 0 {vdd}
vrcdet05 vrcdet05 0 {vdd}
xbcdet05 pcdet05 cdet05 vbcdet05 0 sg13g2_buf_1
xrcdet05 rcdet05 cdet05 vrcdet05 0 sg13g2_buf_1
vbddet05 vbddet05 0 {vdd}
vrddet05 vrddet05 0 {vdd}
xbddet05 pddet05 ddet05 vbddet05 0 sg13g2_buf_1
xrddet05 rddet05 ddet05 vrddet05 0 sg13g2_buf_1
cqdet05 qdet05 0 5.0f
xdet05 pcdet05 pddet05 qdet05 vsdet05 0 wi_detff_1
* sg13g2_dfrbp_1, 5 % activity
vcdff05 cdff05 0 pwl(0 '0*vdd' 2.5000n '0*vdd' 2.5500n '1*vdd' 5.0000n '1*vdd' 5.0500n '0*vdd' 7.5000n '0*vdd' 7.5500n '1*vdd' 10.0000n '1*vdd' 10.0500n '0*vdd' 12.5000n '0*vdd' 12.5500n '1*vdd' 15.0000n '1*vdd' 15.0500n '0*vdd' 17.5000n '0*vdd' 17.5500n '1*vdd' 20.0000n '1*vdd' 20.0500n '0*vdd' 22.5000n '0*vdd' 22.5500n '1*vdd' 25.0000n '1*vdd' 25.0500n '0*vdd' 27.5000n '0*vdd' 27.5500n '1*vdd' 30.0000n '1*vdd' 30.0500n '0*vdd' 32.5000n '0*vdd' 32.5500n '1*vdd' 35.0000n '1*vdd' 35.0500n '0*vdd' 37.5000n '0*vdd' 37.5500n '1*vdd' 40.0000n '1*vdd' 40.0500n '0*vdd' 42.5000n '0*vdd' 42.5500n '1*vdd' 45.0000n '1*vdd' 45.0500n '0*vdd' 47.5000n '0*vdd' 47.5500n '1*vdd' 50.0000n '1*vdd' 50.0500n '0*vdd' 52.5000n '0*vdd' 52.5500n '1*vdd' 55.0000n '1*vdd' 55.0500n '0*vdd' 57.5000n '0*vdd' 57.5500n '1*vdd' 60.0000n '1*vdd' 60.0500n '0*vdd' 62.5000n '0*vdd' 62.5500n '1*vdd' 65.0000n '1*vdd' 65.0500n '0*vdd' 67.5000n '0*vdd' 67.5500n '1*vdd' 70.0000n '1*vdd' 70.0500n '0*vdd' 72.5000n '0*vdd' 72.5500n '1*vdd' 75.0000n '1*vdd' 75.0500n '0*vdd' 77.5000n '0*vdd' 77.5500n '1*vdd' 80.0000n '1*vdd' 80.0500n '0*vdd' 82.5000n '0*vdd' 82.5500n '1*vdd' 85.0000n '1*vdd' 85.0500n '0*vdd' 87.5000n '0*vdd' 87.5500n '1*vdd' 90.0000n '1*vdd' 90.0500n '0*vdd' 92.5000n '0*vdd' 92.5500n '1*vdd' 95.0000n '1*vdd' 95.0500n '0*vdd' 97.5000n '0*vdd' 97.5500n '1*vdd' 100.0000n '1*vdd' 100.0500n '0*vdd' 102.5000n '0*vdd' 102.5500n '1*vdd' 105.0000n '1*vdd' 105.0500n '0*vdd' 107.5000n '0*vdd' 107.5500n '1*vdd' 110.0000n '1*vdd' 110.0500n '0*vdd' 112.5000n '0*vdd' 112.5500n '1*vdd' 115.0000n '1*vdd' 115.0500n '0*vdd' 117.5000n '0*vdd' 117.5500n '1*vdd' 120.0000n '1*vdd' 120.0500n '0*vdd' 122.5000n '0*vdd' 122.5500n '1*vdd' 125.0000n '1*vdd' 125.0500n '0*vdd' 127.5000n '0*vdd' 127.5500n '1*vdd' 130.0000n '1*vdd' 130.0500n '0*vdd' 132.5000n '0*vdd' 132.5500n '1*vdd' 135.0000n '1*vdd' 135.0500n '0*vdd' 137.5000n '0*vdd' 137.5500n '1*vdd' 140.0000n '1*vdd' 140.0500n '0*vdd' 142.5000n '0*vdd' 142.5500n '1*vdd' 145.0000n '1*vdd' 145.0500n '0*vdd' 147.5000n '0*vdd' 147.5500n '1*vdd' 150.0000n '1*vdd' 150.0500n '0*vdd' 152.5000n '0*vdd' 152.5500n '1*vdd' 155.0000n '1*vdd' 155.0500n '0*vdd' 157.5000n '0*vdd' 157.5500n '1*vdd' 160.0000n '1*vdd' 160.0500n '0*vdd' 162.5000n '0*vdd' 162.5500n '1*vdd' 165.0000n '1*vdd' 165.0500n '0*vdd' 167.5000n '0*vdd' 167.5500n '1*vdd' 170.0000n '1*vdd' 170.0500n '0*vdd' 172.5000n '0*vdd' 172.5500n '1*vdd' 175.0000n '1*vdd' 175.0500n '0*vdd' 177.5000n '0*vdd' 177.5500n '1*vdd' 180.0000n '1*vdd' 180.0500n '0*vdd' 182.5000n '0*vdd' 182.5500n '1*vdd' 185.0000n '1*vdd' 185.0500n '0*vdd' 187.5000n '0*vdd' 187.5500n '1*vdd' 190.0000n '1*vdd' 190.0500n '0*vdd' 192.5000n '0*vdd' 192.5500n '1*vdd' 195.0000n '1*vdd' 195.0500n '0*vdd' 197.5000n '0*vdd' 197.5500n '1*vdd' 200.0000n '1*vdd' 200.0500n '0*vdd' 202.5000n '0*vdd' 202.5500n '1*vdd' 205.0000n '1*vdd' 205.0500n '0*vdd' 207.5000n '0*vdd' 207.5500n '1*vdd' 210.0000n '1*vdd' 210.0500n '0*vdd' 212.5000n '0*vdd' 212.5500n '1*vdd' 215.0000n '1*vdd' 215.0500n '0*vdd' 217.5000n '0*vdd' 217.5500n '1*vdd' 220.0000n '1*vdd' 220.0500n '0*vdd' 222.5000n '0*vdd' 222.5500n '1*vdd' 225.0000n '1*vdd' 225.0500n '0*vdd' 227.5000n '0*vdd' 227.5500n '1*vdd' 230.0000n '1*vdd' 230.0500n '0*vdd' 232.5000n '0*vdd' 232.5500n '1*vdd' 235.0000n '1*vdd' 235.0500n '0*vdd' 237.5000n '0*vdd' 237.5500n '1*vdd' 240.0000n '1*vdd' 240.0500n '0*vdd' 242.5000n '0*vdd' 242.5500n '1*vdd' 245.0000n '1*vdd' 245.0500n '0*vdd' 247.5000n '0*vdd' 247.5500n '1*vdd' 250.0000n '1*vdd' 250.0500n '0*vdd' 252.5000n '0*vdd' 252.5500n '1*vdd' 255.0000n '1*vdd' 255.0500n '0*vdd' 257.5000n '0*vdd' 257.5500n '1*vdd' 260.0000n '1*vdd' 260.0500n '0*vdd' 262.5000n '0*vdd' 262.5500n '1*vdd' 265.0000n '1*vdd' 265.0500n '0*vdd' 267.5000n '0*vdd' 267.5500n '1*vdd' 270.0000n '1*vdd' 270.0500n '0*vdd' 272.5000n '0*vdd' 272.5500n '1*vdd' 275.0000n '1*vdd' 275.0500n '0*vdd' 277.5000n '0*vdd' 277.5500n '1*vdd' 280.0000n '1*vdd' 280.0500n '0*vdd' 282.5000n '0*vdd' 282.5500n '1*vdd' 285.0000n '1*vdd' 285.0500n '0*vdd' 287.5000n '0*vdd' 287.5500n '1*vdd' 290.0000n '1*vdd' 290.0500n '0*vdd' 292.5000n '0*vdd' 292.5500n '1*vdd' 295.0000n '1*vdd' 295.0500n '0*vdd' 297.5000n '0*vdd' 297.5500n '1*vdd' 300.0000n '1*vdd' 300.0500n '0*vdd' 302.5000n '0*vdd' 302.5500n '1*vdd' 305.0000n '1*vdd' 305.0500n '0*vdd' 307.5000n '0*vdd' 307.5500n '1*vdd' 310.0000n '1*vdd' 310.0500n '0*vdd' 312.5000n '0*vdd' 312.5500n '1*vdd' 315.0000n '1*vdd' 315.0500n '0*vdd' 317.5000n '0*vdd' 317.5500n '1*vdd' 320.0000n '1*vdd' 320.0500n '0*vdd' 322.5000n '0*vdd' 322.5500n '1*vdd' 325.0000n '1*vdd' 325.0500n '0*vdd' 327.5000n '0*vdd' 327.5500n '1*vdd' 330.0000n '1*vdd' 330.0500n '0*vdd' 332.5000n '0*vdd' 332.5500n '1*vdd' 335.0000n '1*vdd' 335.0500n '0*vdd' 337.5000n '0*vdd' 337.5500n '1*vdd' 340.0000n '1*vdd' 340.0500n '0*vdd' 342.5000n '0*vdd' 342.5500n '1*vdd' 345.0000n '1*vdd' 345.0500n '0*vdd' 347.5000n '0*vdd' 347.5500n '1*vdd' 350.0000n '1*vdd' 350.0500n '0*vdd' 352.5000n '0*vdd' 352.5500n '1*vdd' 355.0000n '1*vdd' 355.0500n '0*vdd' 357.5000n '0*vdd' 357.5500n '1*vdd' 360.0000n '1*vdd' 360.0500n '0*vdd' 362.5000n '0*vdd' 362.5500n '1*vdd' 365.0000n '1*vdd' 365.0500n '0*vdd' 367.5000n '0*vdd' 367.5500n '1*vdd' 370.0000n '1*vdd' 370.0500n '0*vdd' 372.5000n '0*vdd' 372.5500n '1*vdd' 375.0000n '1*vdd' 375.0500n '0*vdd' 377.5000n '0*vdd' 377.5500n '1*vdd' 380.0000n '1*vdd' 380.0500n '0*vdd' 382.5000n '0*vdd' 382.5500n '1*vdd' 385.0000n '1*vdd' 385.0500n '0*vdd' 387.5000n '0*vdd' 387.5500n '1*vdd' 390.0000n '1*vdd' 390.0500n '0*vdd' 392.5000n '0*vdd' 392.5500n '1*vdd' 395.0000n '1*vdd' 395.0500n '0*vdd' 397.5000n '0*vdd' 397.5500n '1*vdd' 400.0000n '1*vdd' 400.0500n '0*vdd' 402.5000n '0*vdd' 402.5500n '1*vdd' 405.0000n '1*vdd' 405.0500n '0*vdd' 407.5000n '0*vdd' 407.5500n '1*vdd' 410.0000n '1*vdd' 410.0500n '0*vdd' 412.5000n '0*vdd' 412.5500n '1*vdd' 415.0000n '1*vdd' 415.0500n '0*vdd' 417.5000n '0*vdd' 417.5500n '1*vdd' 420.0000n '1*vdd' 420.0500n '0*vdd' 422.5000n '0*vdd' 422.5500n '1*vdd' 425.0000n '1*vdd' 425.0500n '0*vdd' 427.5000n '0*vdd' 427.5500n '1*vdd' 430.0000n '1*vdd' 430.0500n '0*vdd' 432.5000n '0*vdd' 432.5500n '1*vdd' 435.0000n '1*vdd' 435.0500n '0*vdd' 437.5000n '0*vdd' 437.5500n '1*vdd' 440.0000n '1*vdd' 440.0500n '0*vdd' 442.5000n '0*vdd' 442.5500n '1*vdd' 445.0000n '1*vdd' 445.0500n '0*vdd' 447.5000n '0*vdd' 447.5500n '1*vdd' 450.0000n '1*vdd' 450.0500n '0*vdd' 452.5000n '0*vdd' 452.5500n '1*vdd' 455.0000n '1*vdd' 455.0500n '0*vdd' 457.5000n '0*vdd' 457.5500n '1*vdd' 460.0000n '1*vdd' 460.0500n '0*vdd' 462.5000n '0*vdd' 462.5500n '1*vdd' 465.0000n '1*vdd' 465.0500n '0*vdd' 467.5000n '0*vdd' 467.5500n '1*vdd' 470.0000n '1*vdd' 470.0500n '0*vdd' 472.5000n '0*vdd' 472.5500n '1*vdd' 475.0000n '1*vdd' 475.0500n '0*vdd' 477.5000n '0*vdd' 477.5500n '1*vdd' 480.0000n '1*vdd' 480.0500n '0*vdd' 482.5000n '0*vdd' 482.5500n '1*vdd' 485.0000n '1*vdd' 485.0500n '0*vdd' 487.5000n '0*vdd' 487.5500n '1*vdd' 490.0000n '1*vdd' 490.0500n '0*vdd' 492.5000n '0*vdd' 492.5500n '1*vdd' 495.0000n '1*vdd' 495.0500n '0*vdd' 497.5000n '0*vdd' 497.5500n '1*vdd' 500.0000n '1*vdd' 500.0500n '0*vdd' 502.5000n '0*vdd' 502.5500n '1*vdd' 505.0000n '1*vdd' 505.0500n '0*vdd' 507.5000n '0*vdd' 507.5500n '1*vdd' 510.0000n '1*vdd' 510.0500n '0*vdd' 512.5000n '0*vdd' 512.5500n '1*vdd')
vddff05 ddff05 0 pwl(0 '1*vdd' 127.5000n '1*vdd' 127.5500n '0*vdd' 172.5000n '0*vdd' 172.5500n '1*vdd' 222.5000n '1*vdd' 222.5500n '0*vdd' 252.5000n '0*vdd' 252.5500n '1*vdd' 317.5000n '1*vdd' 317.5500n '0*vdd' 342.5000n '0*vdd' 342.5500n '1*vdd' 402.5000n '1*vdd' 402.5500n '0*vdd' 427.5000n '0*vdd' 427.5500n '1*vdd' 452.5000n '1*vdd' 452.5500n '0*vdd' 467.5000n '0*vdd' 467.5500n '1*vdd' 502.5000n '1*vdd' 502.5500n '0*vdd')
vsdff05 vsdff05 0 {vdd}
vbcdff05 vbcdff05 0 {vdd}
vrcdff05 vrcdff05 0 {vdd}
xbcdff05 pcdff05 cdff05 vbcdff05 0 sg13g2_buf_1
xrcdff05 rcdff05 cdff05 vrcdff05 0 sg13g2_buf_1
vbddff05 vbddff05 0 {vdd}
vrddff05 vrddff05 0 {vdd}
xbddff05 pddff05 ddff05 vbddff05 0 sg13g2_buf_1
xrddff05 rddff05 ddff05 vrddff05 0 sg13g2_buf_1
cqdff05 qdff05 0 5.0f
xdff05 qdff05 qndff05 pcdff05 pddff05 vsdff05 vsdff05 0 sg13g2_dfrbp_1
* wi_detff_1, 15 % activity
vcdet15 cdet15 0 pwl(0 '0*vdd' 5.0000n '0*vdd' 5.0500n '1*vdd' 10.0000n '1*vdd' 10.0500n '0*vdd' 15.0000n '0*vdd' 15.0500n '1*vdd' 20.0000n '1*vdd' 20.0500n '0*vdd' 25.0000n '0*vdd' 25.0500n '1*vdd' 30.0000n '1*vdd' 30.0500n '0*vdd' 35.0000n '0*vdd' 35.0500n '1*vdd' 40.0000n '1*vdd' 40.0500n '0*vdd' 45.0000n '0*vdd' 45.0500n '1*vdd' 50.0000n '1*vdd' 50.0500n '0*vdd' 55.0000n '0*vdd' 55.0500n '1*vdd' 60.0000n '1*vdd' 60.0500n '0*vdd' 65.0000n '0*vdd' 65.0500n '1*vdd' 70.0000n '1*vdd' 70.0500n '0*vdd' 75.0000n '0*vdd' 75.0500n '1*vdd' 80.0000n '1*vdd' 80.0500n '0*vdd' 85.0000n '0*vdd' 85.0500n '1*vdd' 90.0000n '1*vdd' 90.0500n '0*vdd' 95.0000n '0*vdd' 95.0500n '1*vdd' 100.0000n '1*vdd' 100.0500n '0*vdd' 105.0000n '0*vdd' 105.0500n '1*vdd' 110.0000n '1*vdd' 110.0500n '0*vdd' 115.0000n '0*vdd' 115.0500n '1*vdd' 120.0000n '1*vdd' 120.0500n '0*vdd' 125.0000n '0*vdd' 125.0500n '1*vdd' 130.0000n '1*vdd' 130.0500n '0*vdd' 135.0000n '0*vdd' 135.0500n '1*vdd' 140.0000n '1*vdd' 140.0500n '0*vdd' 145.0000n '0*vdd' 145.0500n '1*vdd' 150.0000n '1*vdd' 150.0500n '0*vdd' 155.0000n '0*vdd' 155.0500n '1*vdd' 160.0000n '1*vdd' 160.0500n '0*vdd' 165.0000n '0*vdd' 165.0500n '1*vdd' 170.0000n '1*vdd' 170.0500n '0*vdd' 175.0000n '0*vdd' 175.0500n '1*vdd' 180.0000n '1*vdd' 180.0500n '0*vdd' 185.0000n '0*vdd' 185.0500n '1*vdd' 190.0000n '1*vdd' 190.0500n '0*vdd' 195.0000n '0*vdd' 195.0500n '1*vdd' 200.0000n '1*vdd' 200.0500n '0*vdd' 205.0000n '0*vdd' 205.0500n '1*vdd' 210.0000n '1*vdd' 210.0500n '0*vdd' 215.0000n '0*vdd' 215.0500n '1*vdd' 220.0000n '1*vdd' 220.0500n '0*vdd' 225.0000n '0*vdd' 225.0500n '1*vdd' 230.0000n '1*vdd' 230.0500n '0*vdd' 235.0000n '0*vdd' 235.0500n '1*vdd' 240.0000n '1*vdd' 240.0500n '0*vdd' 245.0000n '0*vdd' 245.0500n '1*vdd' 250.0000n '1*vdd' 250.0500n '0*vdd' 255.0000n '0*vdd' 255.0500n '1*vdd' 260.0000n '1*vdd' 260.0500n '0*vdd' 265.0000n '0*vdd' 265.0500n '1*vdd' 270.0000n '1*vdd' 270.0500n '0*vdd' 275.0000n '0*vdd' 275.0500n '1*vdd' 280.0000n '1*vdd' 280.0500n '0*vdd' 285.0000n '0*vdd' 285.0500n '1*vdd' 290.0000n '1*vdd' 290.0500n '0*vdd' 295.0000n '0*vdd' 295.0500n '1*vdd' 300.0000n '1*vdd' 300.0500n '0*vdd' 305.0000n '0*vdd' 305.0500n '1*vdd' 310.0000n '1*vdd' 310.0500n '0*vdd' 315.0000n '0*vdd' 315.0500n '1*vdd' 320.0000n '1*vdd' 320.0500n '0*vdd' 325.0000n '0*vdd' 325.0500n '1*vdd' 330.0000n '1*vdd' 330.0500n '0*vdd' 335.0000n '0*vdd' 335.0500n '1*vdd' 340.0000n '1*vdd' 340.0500n '0*vdd' 345.0000n '0*vdd' 345.0500n '1*vdd' 350.0000n '1*vdd' 350.0500n '0*vdd' 355.0000n '0*vdd' 355.0500n '1*vdd' 360.0000n '1*vdd' 360.0500n '0*vdd' 365.0000n '0*vdd' 365.0500n '1*vdd' 370.0000n '1*vdd' 370.0500n '0*vdd' 375.0000n '0*vdd' 375.0500n '1*vdd' 380.0000n '1*vdd' 380.0500n '0*vdd' 385.0000n '0*vdd' 385.0500n '1*vdd' 390.0000n '1*vdd' 390.0500n '0*vdd' 395.0000n '0*vdd' 395.0500n '1*vdd' 400.0000n '1*vdd' 400.0500n '0*vdd' 405.0000n '0*vdd' 405.0500n '1*vdd' 410.0000n '1*vdd' 410.0500n '0*vdd' 415.0000n '0*vdd' 415.0500n '1*vdd' 420.0000n '1*vdd' 420.0500n '0*vdd' 425.0000n '0*vdd' 425.0500n '1*vdd' 430.0000n '1*vdd' 430.0500n '0*vdd' 435.0000n '0*vdd' 435.0500n '1*vdd' 440.0000n '1*vdd' 440.0500n '0*vdd' 445.0000n '0*vdd' 445.0500n '1*vdd' 450.0000n '1*vdd' 450.0500n '0*vdd' 455.0000n '0*vdd' 455.0500n '1*vdd' 460.0000n '1*vdd' 460.0500n '0*vdd' 465.0000n '0*vdd' 465.0500n '1*vdd' 470.0000n '1*vdd' 470.0500n '0*vdd' 475.0000n '0*vdd' 475.0500n '1*vdd' 480.0000n '1*vdd' 480.0500n '0*vdd' 485.0000n '0*vdd' 485.0500n '1*vdd' 490.0000n '1*vdd' 490.0500n '0*vdd' 495.0000n '0*vdd' 495.0500n '1*vdd' 500.0000n '1*vdd' 500.0500n '0*vdd' 505.0000n '0*vdd' 505.0500n '1*vdd' 510.0000n '1*vdd' 510.0500n '0*vdd')
vddet15 ddet15 0 pwl(0 '1*vdd' 107.5000n '1*vdd' 107.5500n '0*vdd' 112.5000n '0*vdd' 112.5500n '1*vdd' 162.5000n '1*vdd' 162.5500n '0*vdd' 202.5000n '0*vdd' 202.5500n '1*vdd' 217.5000n '1*vdd' 217.5500n '0*vdd' 237.5000n '0*vdd' 237.5500n '1*vdd' 272.5000n '1*vdd' 272.5500n '0*vdd' 277.5000n '0*vdd' 277.5500n '1*vdd' 282.5000n '1*vdd' 282.5500n '0*vdd' 302.5000n '0*vdd' 302.5500n '1*vdd' 332.5000n '1*vdd' 332.5500n '0*vdd' 432.5000n '0*vdd' 432.5500n '1*vdd' 482.5000n '1*vdd' 482.5500n '0*vdd' 492.5000n '0*vdd' 492.5500n '1*vdd')
vsdet15 vsdet15 0 {vdd}
vbcdet15 vbcdet15 0 {vdd}
vrcdet15 vrcdet15 0 {vdd}
xbcdet15 pcdet15 cdet15 vbcdet15 0 sg13g2_buf_1
xrcdet15 rcdet15 cdet15 vrcdet15 0 sg13g2_buf_1
vbddet15 vbddet15 0 {vdd}
vrddet15 vrddet15 0 {vdd}
xbddet15 pddet15 ddet15 vbddet15 0 sg13g2_buf_1
xrddet15 rddet15 ddet15 vrddet15 0 sg13g2_buf_1
cqdet15 qdet15 0 5.0f
xdet15 pcdet15 pddet15 qdet15 vsdet15 0 wi_detff_1
* sg13g2_dfrbp_1, 15 % activity
vcdff15 cdff15 0 pwl(0 '0*vdd' 2.5000n '0*vdd' 2.5500n '1*vdd' 5.0000n '1*vdd' 5.0500n '0*vdd' 7.5000n '0*vdd' 7.5500n '1*vdd' 10.0000n '1*vdd' 10.0500n '0*vdd' 12.5000n '0*vdd' 12.5500n '1*vdd' 15.0000n '1*vdd' 15.0500n '0*vdd' 17.5000n '0*vdd' 17.5500n '1*vdd' 20.0000n '1*vdd' 20.0500n '0*vdd' 22.5000n '0*vdd' 22.5500n '1*vdd' 25.0000n '1*vdd' 25.0500n '0*vdd' 27.5000n '0*vdd' 27.5500n '1*vdd' 30.0000n '1*vdd' 30.0500n '0*vdd' 32.5000n '0*vdd' 32.5500n '1*vdd' 35.0000n '1*vdd' 35.0500n '0*vdd' 37.5000n '0*vdd' 37.5500n '1*vdd' 40.0000n '1*vdd' 40.0500n '0*vdd' 42.5000n '0*vdd' 42.5500n '1*vdd' 45.0000n '1*vdd' 45.0500n '0*vdd' 47.5000n '0*vdd' 47.5500n '1*vdd' 50.0000n '1*vdd' 50.0500n '0*vdd' 52.5000n '0*vdd' 52.5500n '1*vdd' 55.0000n '1*vdd' 55.0500n '0*vdd' 57.5000n '0*vdd' 57.5500n '1*vdd' 60.0000n '1*vdd' 60.0500n '0*vdd' 62.5000n '0*vdd' 62.5500n '1*vdd' 65.0000n '1*vdd' 65.0500n '0*vdd' 67.5000n '0*vdd' 67.5500n '1*vdd' 70.0000n '1*vdd' 70.0500n '0*vdd' 72.5000n '0*vdd' 72.5500n '1*vdd' 75.0000n '1*vdd' 75.0500n '0*vdd' 77.5000n '0*vdd' 77.5500n '1*vdd' 80.0000n '1*vdd' 80.0500n '0*vdd' 82.5000n '0*vdd' 82.5500n '1*vdd' 85.0000n '1*vdd' 85.0500n '0*vdd' 87.5000n '0*vdd' 87.5500n '1*vdd' 90.0000n '1*vdd' 90.0500n '0*vdd' 92.5000n '0*vdd' 92.5500n '1*vdd' 95.0000n '1*vdd' 95.0500n '0*vdd' 97.5000n '0*vdd' 97.5500n '1*vdd' 100.0000n '1*vdd' 100.0500n '0*vdd' 102.5000n '0*vdd' 102.5500n '1*vdd' 105.0000n '1*vdd' 105.0500n '0*vdd' 107.5000n '0*vdd' 107.5500n '1*vdd' 110.0000n '1*vdd' 110.0500n '0*vdd' 112.5000n '0*vdd' 112.5500n '1*vdd' 115.0000n '1*vdd' 115.0500n '0*vdd' 117.5000n '0*vdd' 117.5500n '1*vdd' 120.0000n '1*vdd' 120.0500n '0*vdd' 122.5000n '0*vdd' 122.5500n '1*vdd' 125.0000n '1*vdd' 125.0500n '0*vdd' 127.5000n '0*vdd' 127.5500n '1*vdd' 130.0000n '1*vdd' 130.0500n '0*vdd' 132.5000n '0*vdd' 132.5500n '1*vdd' 135.0000n '1*vdd' 135.0500n '0*vdd' 137.5000n '0*vdd' 137.5500n '1*vdd' 140.0000n '1*vdd' 140.0500n '0*vdd' 142.5000n '0*vdd' 142.5500n '1*vdd' 145.0000n '1*vdd' 145.0500n '0*vdd' 147.5000n '0*vdd' 147.5500n '1*vdd' 150.0000n '1*vdd' 150.0500n '0*vdd' 152.5000n '0*vdd' 152.5500n '1*vdd' 155.0000n '1*vdd' 155.0500n '0*vdd' 157.5000n '0*vdd' 157.5500n '1*vdd' 160.0000n '1*vdd' 160.0500n '0*vdd' 162.5000n '0*vdd' 162.5500n '1*vdd' 165.0000n '1*vdd' 165.0500n '0*vdd' 167.5000n '0*vdd' 167.5500n '1*vdd' 170.0000n '1*vdd' 170.0500n '0*vdd' 172.5000n '0*vdd' 172.5500n '1*vdd' 175.0000n '1*vdd' 175.0500n '0*vdd' 177.5000n '0*vdd' 177.5500n '1*vdd' 180.0000n '1*vdd' 180.0500n '0*vdd' 182.5000n '0*vdd' 182.5500n '1*vdd' 185.0000n '1*vdd' 185.0500n '0*vdd' 187.5000n '0*vdd' 187.5500n '1*vdd' 190.0000n '1*vdd' 190.0500n '0*vdd' 192.5000n '0*vdd' 192.5500n '1*vdd' 195.0000n '1*vdd' 195.0500n '0*vdd' 197.5000n '0*vdd' 197.5500n '1*vdd' 200.0000n '1*vdd' 200.0500n '0*vdd' 202.5000n '0*vdd' 202.5500n '1*vdd' 205.0000n '1*vdd' 205.0500n '0*vdd' 207.5000n '0*vdd' 207.5500n '1*vdd' 210.0000n '1*vdd' 210.0500n '0*vdd' 212.5000n '0*vdd' 212.5500n '1*vdd' 215.0000n '1*vdd' 215.0500n '0*vdd' 217.5000n '0*vdd' 217.5500n '1*vdd' 220.0000n '1*vdd' 220.0500n '0*vdd' 222.5000n '0*vdd' 222.5500n '1*vdd' 225.0000n '1*vdd' 225.0500n '0*vdd' 227.5000n '0*vdd' 227.5500n '1*vdd' 230.0000n '1*vdd' 230.0500n '0*vdd' 232.5000n '0*vdd' 232.5500n '1*vdd' 235.0000n '1*vdd' 235.0500n '0*vdd' 237.5000n '0*vdd' 237.5500n '1*vdd' 240.0000n '1*vdd' 240.0500n '0*vdd' 242.5000n '0*vdd' 242.5500n '1*vdd' 245.0000n '1*vdd' 245.0500n '0*vdd' 247.5000n '0*vdd' 247.5500n '1*vdd' 250.0000n '1*vdd' 250.0500n '0*vdd' 252.5000n '0*vdd' 252.5500n '1*vdd' 255.0000n '1*vdd' 255.0500n '0*vdd' 257.5000n '0*vdd' 257.5500n '1*vdd' 260.0000n '1*vdd' 260.0500n '0*vdd' 262.5000n '0*vdd' 262.5500n '1*vdd' 265.0000n '1*vdd' 265.0500n '0*vdd' 267.5000n '0*vdd' 267.5500n '1*vdd' 270.0000n '1*vdd' 270.0500n '0*vdd' 272.5000n '0*vdd' 272.5500n '1*vdd' 275.0000n '1*vdd' 275.0500n '0*vdd' 277.5000n '0*vdd' 277.5500n '1*vdd' 280.0000n '1*vdd' 280.0500n '0*vdd' 282.5000n '0*vdd' 282.5500n '1*vdd' 285.0000n '1*vdd' 285.0500n '0*vdd' 287.5000n '0*vdd' 287.5500n '1*vdd' 290.0000n '1*vdd' 290.0500n '0*vdd' 292.5000n '0*vdd' 292.5500n '1*vdd' 295.0000n '1*vdd' 295.0500n '0*vdd' 297.5000n '0*vdd' 297.5500n '1*vdd' 300.0000n '1*vdd' 300.0500n '0*vdd' 302.5000n '0*vdd' 302.5500n '1*vdd' 305.0000n '1*vdd' 305.0500n '0*vdd' 307.5000n '0*vdd' 307.5500n '1*vdd' 310.0000n '1*vdd' 310.0500n '0*vdd' 312.5000n '0*vdd' 312.5500n '1*vdd' 315.0000n '1*vdd' 315.0500n '0*vdd' 317.5000n '0*vdd' 317.5500n '1*vdd' 320.0000n '1*vdd' 320.0500n '0*vdd' 322.5000n '0*vdd' 322.5500n '1*vdd' 325.0000n '1*vdd' 325.0500n '0*vdd' 327.5000n '0*vdd' 327.5500n '1*vdd' 330.0000n '1*vdd' 330.0500n '0*vdd' 332.5000n '0*vdd' 332.5500n '1*vdd' 335.0000n '1*vdd' 335.0500n '0*vdd' 337.5000n '0*vdd' 337.5500n '1*vdd' 340.0000n '1*vdd' 340.0500n '0*vdd' 342.5000n '0*vdd' 342.5500n '1*vdd' 345.0000n '1*vdd' 345.0500n '0*vdd' 347.5000n '0*vdd' 347.5500n '1*vdd' 350.0000n '1*vdd' 350.0500n '0*vdd' 352.5000n '0*vdd' 352.5500n '1*vdd' 355.0000n '1*vdd' 355.0500n '0*vdd' 357.5000n '0*vdd' 357.5500n '1*vdd' 360.0000n '1*vdd' 360.0500n '0*vdd' 362.5000n '0*vdd' 362.5500n '1*vdd' 365.0000n '1*vdd' 365.0500n '0*vdd' 367.5000n '0*vdd' 367.5500n '1*vdd' 370.0000n '1*vdd' 370.0500n '0*vdd' 372.5000n '0*vdd' 372.5500n '1*vdd' 375.0000n '1*vdd' 375.0500n '0*vdd' 377.5000n '0*vdd' 377.5500n '1*vdd' 380.0000n '1*vdd' 380.0500n '0*vdd' 382.5000n '0*vdd' 382.5500n '1*vdd' 385.0000n '1*vdd' 385.0500n '0*vdd' 387.5000n '0*vdd' 387.5500n '1*vdd' 390.0000n '1*vdd' 390.0500n '0*vdd' 392.5000n '0*vdd' 392.5500n '1*vdd' 395.0000n '1*vdd' 395.0500n '0*vdd' 397.5000n '0*vdd' 397.5500n '1*vdd' 400.0000n '1*vdd' 400.0500n '0*vdd' 402.5000n '0*vdd' 402.5500n '1*vdd' 405.0000n '1*vdd' 405.0500n '0*vdd' 407.5000n '0*vdd' 407.5500n '1*vdd' 410.0000n '1*vdd' 410.0500n '0*vdd' 412.5000n '0*vdd' 412.5500n '1*vdd' 415.0000n '1*vdd' 415.0500n '0*vdd' 417.5000n '0*vdd' 417.5500n '1*vdd' 420.0000n '1*vdd' 420.0500n '0*vdd' 422.5000n '0*vdd' 422.5500n '1*vdd' 425.0000n '1*vdd' 425.0500n '0*vdd' 427.5000n '0*vdd' 427.5500n '1*vdd' 430.0000n '1*vdd' 430.0500n '0*vdd' 432.5000n '0*vdd' 432.5500n '1*vdd' 435.0000n '1*vdd' 435.0500n '0*vdd' 437.5000n '0*vdd' 437.5500n '1*vdd' 440.0000n '1*vdd' 440.0500n '0*vdd' 442.5000n '0*vdd' 442.5500n '1*vdd' 445.0000n '1*vdd' 445.0500n '0*vdd' 447.5000n '0*vdd' 447.5500n '1*vdd' 450.0000n '1*vdd' 450.0500n '0*vdd' 452.5000n '0*vdd' 452.5500n '1*vdd' 455.0000n '1*vdd' 455.0500n '0*vdd' 457.5000n '0*vdd' 457.5500n '1*vdd' 460.0000n '1*vdd' 460.0500n '0*vdd' 462.5000n '0*vdd' 462.5500n '1*vdd' 465.0000n '1*vdd' 465.0500n '0*vdd' 467.5000n '0*vdd' 467.5500n '1*vdd' 470.0000n '1*vdd' 470.0500n '0*vdd' 472.5000n '0*vdd' 472.5500n '1*vdd' 475.0000n '1*vdd' 475.0500n '0*vdd' 477.5000n '0*vdd' 477.5500n '1*vdd' 480.0000n '1*vdd' 480.0500n '0*vdd' 482.5000n '0*vdd' 482.5500n '1*vdd' 485.0000n '1*vdd' 485.0500n '0*vdd' 487.5000n '0*vdd' 487.5500n '1*vdd' 490.0000n '1*vdd' 490.0500n '0*vdd' 492.5000n '0*vdd' 492.5500n '1*vdd' 495.0000n '1*vdd' 495.0500n '0*vdd' 497.5000n '0*vdd' 497.5500n '1*vdd' 500.0000n '1*vdd' 500.0500n '0*vdd' 502.5000n '0*vdd' 502.5500n '1*vdd' 505.0000n '1*vdd' 505.0500n '0*vdd' 507.5000n '0*vdd' 507.5500n '1*vdd' 510.0000n '1*vdd' 510.0500n '0*vdd' 512.5000n '0*vdd' 512.5500n '1*vdd')
vddff15 ddff15 0 pwl(0 '1*vdd' 107.5000n '1*vdd' 107.5500n '0*vdd' 112.5000n '0*vdd' 112.5500n '1*vdd' 162.5000n '1*vdd' 162.5500n '0*vdd' 202.5000n '0*vdd' 202.5500n '1*vdd' 217.5000n '1*vdd' 217.5500n '0*vdd' 237.5000n '0*vdd' 237.5500n '1*vdd' 272.5000n '1*vdd' 272.5500n '0*vdd' 277.5000n '0*vdd' 277.5500n '1*vdd' 282.5000n '1*vdd' 282.5500n '0*vdd' 302.5000n '0*vdd' 302.5500n '1*vdd' 332.5000n '1*vdd' 332.5500n '0*vdd' 432.5000n '0*vdd' 432.5500n '1*vdd' 482.5000n '1*vdd' 482.5500n '0*vdd' 492.5000n '0*vdd' 492.5500n '1*vdd')
vsdff15 vsdff15 0 {vdd}
vbcdff15 vbcdff15 0 {vdd}
vrcdff15 vrcdff15 0 {vdd}
xbcdff15 pcdff15 cdff15 vbcdff15 0 sg13g2_buf_1
xrcdff15 rcdff15 cdff15 vrcdff15 0 sg13g2_buf_1
vbddff15 vbddff15 0 {vdd}
vrddff15 vrddff15 0 {vdd}
xbddff15 pddff15 ddff15 vbddff15 0 sg13g2_buf_1
xrddff15 rddff15 ddff15 vrddff15 0 sg13g2_buf_1
cqdff15 qdff15 0 5.0f
xdff15 qdff15 qndff15 pcdff15 pddff15 vsdff15 vsdff15 0 sg13g2_dfrbp_1
* wi_detff_1, 50 % activity
vcdet50 cdet50 0 pwl(0 '0*vdd' 5.0000n '0*vdd' 5.0500n '1*vdd' 10.0000n '1*vdd' 10.0500n '0*vdd' 15.0000n '0*vdd' 15.0500n '1*vdd' 20.0000n '1*vdd' 20.0500n '0*vdd' 25.0000n '0*vdd' 25.0500n '1*vdd' 30.0000n '1*vdd' 30.0500n '0*vdd' 35.0000n '0*vdd' 35.0500n '1*vdd' 40.0000n '1*vdd' 40.0500n '0*vdd' 45.0000n '0*vdd' 45.0500n '1*vdd' 50.0000n '1*vdd' 50.0500n '0*vdd' 55.0000n '0*vdd' 55.0500n '1*vdd' 60.0000n '1*vdd' 60.0500n '0*vdd' 65.0000n '0*vdd' 65.0500n '1*vdd' 70.0000n '1*vdd' 70.0500n '0*vdd' 75.0000n '0*vdd' 75.0500n '1*vdd' 80.0000n '1*vdd' 80.0500n '0*vdd' 85.0000n '0*vdd' 85.0500n '1*vdd' 90.0000n '1*vdd' 90.0500n '0*vdd' 95.0000n '0*vdd' 95.0500n '1*vdd' 100.0000n '1*vdd' 100.0500n '0*vdd' 105.0000n '0*vdd' 105.0500n '1*vdd' 110.0000n '1*vdd' 110.0500n '0*vdd' 115.0000n '0*vdd' 115.0500n '1*vdd' 120.0000n '1*vdd' 120.0500n '0*vdd' 125.0000n '0*vdd' 125.0500n '1*vdd' 130.0000n '1*vdd' 130.0500n '0*vdd' 135.0000n '0*vdd' 135.0500n '1*vdd' 140.0000n '1*vdd' 140.0500n '0*vdd' 145.0000n '0*vdd' 145.0500n '1*vdd' 150.0000n '1*vdd' 150.0500n '0*vdd' 155.0000n '0*vdd' 155.0500n '1*vdd' 160.0000n '1*vdd' 160.0500n '0*vdd' 165.0000n '0*vdd' 165.0500n '1*vdd' 170.0000n '1*vdd' 170.0500n '0*vdd' 175.0000n '0*vdd' 175.0500n '1*vdd' 180.0000n '1*vdd' 180.0500n '0*vdd' 185.0000n '0*vdd' 185.0500n '1*vdd' 190.0000n '1*vdd' 190.0500n '0*vdd' 195.0000n '0*vdd' 195.0500n '1*vdd' 200.0000n '1*vdd' 200.0500n '0*vdd' 205.0000n '0*vdd' 205.0500n '1*vdd' 210.0000n '1*vdd' 210.0500n '0*vdd' 215.0000n '0*vdd' 215.0500n '1*vdd' 220.0000n '1*vdd' 220.0500n '0*vdd' 225.0000n '0*vdd' 225.0500n '1*vdd' 230.0000n '1*vdd' 230.0500n '0*vdd' 235.0000n '0*vdd' 235.0500n '1*vdd' 240.0000n '1*vdd' 240.0500n '0*vdd' 245.0000n '0*vdd' 245.0500n '1*vdd' 250.0000n '1*vdd' 250.0500n '0*vdd' 255.0000n '0*vdd' 255.0500n '1*vdd' 260.0000n '1*vdd' 260.0500n '0*vdd' 265.0000n '0*vdd' 265.0500n '1*vdd' 270.0000n '1*vdd' 270.0500n '0*vdd' 275.0000n '0*vdd' 275.0500n '1*vdd' 280.0000n '1*vdd' 280.0500n '0*vdd' 285.0000n '0*vdd' 285.0500n '1*vdd' 290.0000n '1*vdd' 290.0500n '0*vdd' 295.0000n '0*vdd' 295.0500n '1*vdd' 300.0000n '1*vdd' 300.0500n '0*vdd' 305.0000n '0*vdd' 305.0500n '1*vdd' 310.0000n '1*vdd' 310.0500n '0*vdd' 315.0000n '0*vdd' 315.0500n '1*vdd' 320.0000n '1*vdd' 320.0500n '0*vdd' 325.0000n '0*vdd' 325.0500n '1*vdd' 330.0000n '1*vdd' 330.0500n '0*vdd' 335.0000n '0*vdd' 335.0500n '1*vdd' 340.0000n '1*vdd' 340.0500n '0*vdd' 345.0000n '0*vdd' 345.0500n '1*vdd' 350.0000n '1*vdd' 350.0500n '0*vdd' 355.0000n '0*vdd' 355.0500n '1*vdd' 360.0000n '1*vdd' 360.0500n '0*vdd' 365.0000n '0*vdd' 365.0500n '1*vdd' 370.0000n '1*vdd' 370.0500n '0*vdd' 375.0000n '0*vdd' 375.0500n '1*vdd' 380.0000n '1*vdd' 380.0500n '0*vdd' 385.0000n '0*vdd' 385.0500n '1*vdd' 390.0000n '1*vdd' 390.0500n '0*vdd' 395.0000n '0*vdd' 395.0500n '1*vdd' 400.0000n '1*vdd' 400.0500n '0*vdd' 405.0000n '0*vdd' 405.0500n '1*vdd' 410.0000n '1*vdd' 410.0500n '0*vdd' 415.0000n '0*vdd' 415.0500n '1*vdd' 420.0000n '1*vdd' 420.0500n '0*vdd' 425.0000n '0*vdd' 425.0500n '1*vdd' 430.0000n '1*vdd' 430.0500n '0*vdd' 435.0000n '0*vdd' 435.0500n '1*vdd' 440.0000n '1*vdd' 440.0500n '0*vdd' 445.0000n '0*vdd' 445.0500n '1*vdd' 450.0000n '1*vdd' 450.0500n '0*vdd' 455.0000n '0*vdd' 455.0500n '1*vdd' 460.0000n '1*vdd' 460.0500n '0*vdd' 465.0000n '0*vdd' 465.0500n '1*vdd' 470.0000n '1*vdd' 470.0500n '0*vdd' 475.0000n '0*vdd' 475.0500n '1*vdd' 480.0000n '1*vdd' 480.0500n '0*vdd' 485.0000n '0*vdd' 485.0500n '1*vdd' 490.0000n '1*vdd' 490.0500n '0*vdd' 495.0000n '0*vdd' 495.0500n '1*vdd' 500.0000n '1*vdd' 500.0500n '0*vdd' 505.0000n '0*vdd' 505.0500n '1*vdd' 510.0000n '1*vdd' 510.0500n '0*vdd')
vddet50 ddet50 0 pwl(0 '0*vdd' 17.5000n '0*vdd' 17.5500n '1*vdd' 32.5000n '1*vdd' 32.5500n '0*vdd' 42.5000n '0*vdd' 42.5500n '1*vdd' 47.5000n '1*vdd' 47.5500n '0*vdd' 67.5000n '0*vdd' 67.5500n '1*vdd' 77.5000n '1*vdd' 77.5500n '0*vdd' 82.5000n '0*vdd' 82.5500n '1*vdd' 87.5000n '1*vdd' 87.5500n '0*vdd' 92.5000n '0*vdd' 92.5500n '1*vdd' 112.5000n '1*vdd' 112.5500n '0*vdd' 117.5000n '0*vdd' 117.5500n '1*vdd' 122.5000n '1*vdd' 122.5500n '0*vdd' 132.5000n '0*vdd' 132.5500n '1*vdd' 137.5000n '1*vdd' 137.5500n '0*vdd' 142.5000n '0*vdd' 142.5500n '1*vdd' 152.5000n '1*vdd' 152.5500n '0*vdd' 157.5000n '0*vdd' 157.5500n '1*vdd' 172.5000n '1*vdd' 172.5500n '0*vdd' 177.5000n '0*vdd' 177.5500n '1*vdd' 192.5000n '1*vdd' 192.5500n '0*vdd' 222.5000n '0*vdd' 222.5500n '1*vdd' 232.5000n '1*vdd' 232.5500n '0*vdd' 247.5000n '0*vdd' 247.5500n '1*vdd' 252.5000n '1*vdd' 252.5500n '0*vdd' 272.5000n '0*vdd' 272.5500n '1*vdd' 277.5000n '1*vdd' 277.5500n '0*vdd' 287.5000n '0*vdd' 287.5500n '1*vdd' 307.5000n '1*vdd' 307.5500n '0*vdd' 312.5000n '0*vdd' 312.5500n '1*vdd' 327.5000n '1*vdd' 327.5500n '0*vdd' 332.5000n '0*vdd' 332.5500n '1*vdd' 337.5000n '1*vdd' 337.5500n '0*vdd' 347.5000n '0*vdd' 347.5500n '1*vdd' 367.5000n '1*vdd' 367.5500n '0*vdd' 372.5000n '0*vdd' 372.5500n '1*vdd' 402.5000n '1*vdd' 402.5500n '0*vdd' 417.5000n '0*vdd' 417.5500n '1*vdd' 422.5000n '1*vdd' 422.5500n '0*vdd' 432.5000n '0*vdd' 432.5500n '1*vdd' 437.5000n '1*vdd' 437.5500n '0*vdd' 442.5000n '0*vdd' 442.5500n '1*vdd' 452.5000n '1*vdd' 452.5500n '0*vdd' 477.5000n '0*vdd' 477.5500n '1*vdd' 482.5000n '1*vdd' 482.5500n '0*vdd' 492.5000n '0*vdd' 492.5500n '1*vdd')
vsdet50 vsdet50 0 {vdd}
vbcdet50 vbcdet50 0 {vdd}
vrcdet50 vrcdet50 0 {vdd}
xbcdet50 pcdet50 cdet50 vbcdet50 0 sg13g2_buf_1
xrcdet50 rcdet50 cdet50 vrcdet50 0 sg13g2_buf_1
vbddet50 vbddet50 0 {vdd}
vrddet50 vrddet50 0 {vdd}
xbddet50 pddet50 ddet50 vbddet50 0 sg13g2_buf_1
xrddet50 rddet50 ddet50 vrddet50 0 sg13g2_buf_1
cqdet50 qdet50 0 5.0f
xdet50 pcdet50 pddet50 qdet50 vsdet50 0 wi_detff_1
* sg13g2_dfrbp_1, 50 % activity
vcdff50 cdff50 0 pwl(0 '0*vdd' 2.5000n '0*vdd' 2.5500n '1*vdd' 5.0000n '1*vdd' 5.0500n '0*vdd' 7.5000n '0*vdd' 7.5500n '1*vdd' 10.0000n '1*vdd' 10.0500n '0*vdd' 12.5000n '0*vdd' 12.5500n '1*vdd' 15.0000n '1*vdd' 15.0500n '0*vdd' 17.5000n '0*vdd' 17.5500n '1*vdd' 20.0000n '1*vdd' 20.0500n '0*vdd' 22.5000n '0*vdd' 22.5500n '1*vdd' 25.0000n '1*vdd' 25.0500n '0*vdd' 27.5000n '0*vdd' 27.5500n '1*vdd' 30.0000n '1*vdd' 30.0500n '0*vdd' 32.5000n '0*vdd' 32.5500n '1*vdd' 35.0000n '1*vdd' 35.0500n '0*vdd' 37.5000n '0*vdd' 37.5500n '1*vdd' 40.0000n '1*vdd' 40.0500n '0*vdd' 42.5000n '0*vdd' 42.5500n '1*vdd' 45.0000n '1*vdd' 45.0500n '0*vdd' 47.5000n '0*vdd' 47.5500n '1*vdd' 50.0000n '1*vdd' 50.0500n '0*vdd' 52.5000n '0*vdd' 52.5500n '1*vdd' 55.0000n '1*vdd' 55.0500n '0*vdd' 57.5000n '0*vdd' 57.5500n '1*vdd' 60.0000n '1*vdd' 60.0500n '0*vdd' 62.5000n '0*vdd' 62.5500n '1*vdd' 65.0000n '1*vdd' 65.0500n '0*vdd' 67.5000n '0*vdd' 67.5500n '1*vdd' 70.0000n '1*vdd' 70.0500n '0*vdd' 72.5000n '0*vdd' 72.5500n '1*vdd' 75.0000n '1*vdd' 75.0500n '0*vdd' 77.5000n '0*vdd' 77.5500n '1*vdd' 80.0000n '1*vdd' 80.0500n '0*vdd' 82.5000n '0*vdd' 82.5500n '1*vdd' 85.0000n '1*vdd' 85.0500n '0*vdd' 87.5000n '0*vdd' 87.5500n '1*vdd' 90.0000n '1*vdd' 90.0500n '0*vdd' 92.5000n '0*vdd' 92.5500n '1*vdd' 95.0000n '1*vdd' 95.0500n '0*vdd' 97.5000n '0*vdd' 97.5500n '1*vdd' 100.0000n '1*vdd' 100.0500n '0*vdd' 102.5000n '0*vdd' 102.5500n '1*vdd' 105.0000n '1*vdd' 105.0500n '0*vdd' 107.5000n '0*vdd' 107.5500n '1*vdd' 110.0000n '1*vdd' 110.0500n '0*vdd' 112.5000n '0*vdd' 112.5500n '1*vdd' 115.0000n '1*vdd' 115.0500n '0*vdd' 117.5000n '0*vdd' 117.5500n '1*vdd' 120.0000n '1*vdd' 120.0500n '0*vdd' 122.5000n '0*vdd' 122.5500n '1*vdd' 125.0000n '1*vdd' 125.0500n '0*vdd' 127.5000n '0*vdd' 127.5500n '1*vdd' 130.0000n '1*vdd' 130.0500n '0*vdd' 132.5000n '0*vdd' 132.5500n '1*vdd' 135.0000n '1*vdd' 135.0500n '0*vdd' 137.5000n '0*vdd' 137.5500n '1*vdd' 140.0000n '1*vdd' 140.0500n '0*vdd' 142.5000n '0*vdd' 142.5500n '1*vdd' 145.0000n '1*vdd' 145.0500n '0*vdd' 147.5000n '0*vdd' 147.5500n '1*vdd' 150.0000n '1*vdd' 150.0500n '0*vdd' 152.5000n '0*vdd' 152.5500n '1*vdd' 155.0000n '1*vdd' 155.0500n '0*vdd' 157.5000n '0*vdd' 157.5500n '1*vdd' 160.0000n '1*vdd' 160.0500n '0*vdd' 162.5000n '0*vdd' 162.5500n '1*vdd' 165.0000n '1*vdd' 165.0500n '0*vdd' 167.5000n '0*vdd' 167.5500n '1*vdd' 170.0000n '1*vdd' 170.0500n '0*vdd' 172.5000n '0*vdd' 172.5500n '1*vdd' 175.0000n '1*vdd' 175.0500n '0*vdd' 177.5000n '0*vdd' 177.5500n '1*vdd' 180.0000n '1*vdd' 180.0500n '0*vdd' 182.5000n '0*vdd' 182.5500n '1*vdd' 185.0000n '1*vdd' 185.0500n '0*vdd' 187.5000n '0*vdd' 187.5500n '1*vdd' 190.0000n '1*vdd' 190.0500n '0*vdd' 192.5000n '0*vdd' 192.5500n '1*vdd' 195.0000n '1*vdd' 195.0500n '0*vdd' 197.5000n '0*vdd' 197.5500n '1*vdd' 200.0000n '1*vdd' 200.0500n '0*vdd' 202.5000n '0*vdd' 202.5500n '1*vdd' 205.0000n '1*vdd' 205.0500n '0*vdd' 207.5000n '0*vdd' 207.5500n '1*vdd' 210.0000n '1*vdd' 210.0500n '0*vdd' 212.5000n '0*vdd' 212.5500n '1*vdd' 215.0000n '1*vdd' 215.0500n '0*vdd' 217.5000n '0*vdd' 217.5500n '1*vdd' 220.0000n '1*vdd' 220.0500n '0*vdd' 222.5000n '0*vdd' 222.5500n '1*vdd' 225.0000n '1*vdd' 225.0500n '0*vdd' 227.5000n '0*vdd' 227.5500n '1*vdd' 230.0000n '1*vdd' 230.0500n '0*vdd' 232.5000n '0*vdd' 232.5500n '1*vdd' 235.0000n '1*vdd' 235.0500n '0*vdd' 237.5000n '0*vdd' 237.5500n '1*vdd' 240.0000n '1*vdd' 240.0500n '0*vdd' 242.5000n '0*vdd' 242.5500n '1*vdd' 245.0000n '1*vdd' 245.0500n '0*vdd' 247.5000n '0*vdd' 247.5500n '1*vdd' 250.0000n '1*vdd' 250.0500n '0*vdd' 252.5000n '0*vdd' 252.5500n '1*vdd' 255.0000n '1*vdd' 255.0500n '0*vdd' 257.5000n '0*vdd' 257.5500n '1*vdd' 260.0000n '1*vdd' 260.0500n '0*vdd' 262.5000n '0*vdd' 262.5500n '1*vdd' 265.0000n '1*vdd' 265.0500n '0*vdd' 267.5000n '0*vdd' 267.5500n '1*vdd' 270.0000n '1*vdd' 270.0500n '0*vdd' 272.5000n '0*vdd' 272.5500n '1*vdd' 275.0000n '1*vdd' 275.0500n '0*vdd' 277.5000n '0*vdd' 277.5500n '1*vdd' 280.0000n '1*vdd' 280.0500n '0*vdd' 282.5000n '0*vdd' 282.5500n '1*vdd' 285.0000n '1*vdd' 285.0500n '0*vdd' 287.5000n '0*vdd' 287.5500n '1*vdd' 290.0000n '1*vdd' 290.0500n '0*vdd' 292.5000n '0*vdd' 292.5500n '1*vdd' 295.0000n '1*vdd' 295.0500n '0*vdd' 297.5000n '0*vdd' 297.5500n '1*vdd' 300.0000n '1*vdd' 300.0500n '0*vdd' 302.5000n '0*vdd' 302.5500n '1*vdd' 305.0000n '1*vdd' 305.0500n '0*vdd' 307.5000n '0*vdd' 307.5500n '1*vdd' 310.0000n '1*vdd' 310.0500n '0*vdd' 312.5000n '0*vdd' 312.5500n '1*vdd' 315.0000n '1*vdd' 315.0500n '0*vdd' 317.5000n '0*vdd' 317.5500n '1*vdd' 320.0000n '1*vdd' 320.0500n '0*vdd' 322.5000n '0*vdd' 322.5500n '1*vdd' 325.0000n '1*vdd' 325.0500n '0*vdd' 327.5000n '0*vdd' 327.5500n '1*vdd' 330.0000n '1*vdd' 330.0500n '0*vdd' 332.5000n '0*vdd' 332.5500n '1*vdd' 335.0000n '1*vdd' 335.0500n '0*vdd' 337.5000n '0*vdd' 337.5500n '1*vdd' 340.0000n '1*vdd' 340.0500n '0*vdd' 342.5000n '0*vdd' 342.5500n '1*vdd' 345.0000n '1*vdd' 345.0500n '0*vdd' 347.5000n '0*vdd' 347.5500n '1*vdd' 350.0000n '1*vdd' 350.0500n '0*vdd' 352.5000n '0*vdd' 352.5500n '1*vdd' 355.0000n '1*vdd' 355.0500n '0*vdd' 357.5000n '0*vdd' 357.5500n '1*vdd' 360.0000n '1*vdd' 360.0500n '0*vdd' 362.5000n '0*vdd' 362.5500n '1*vdd' 365.0000n '1*vdd' 365.0500n '0*vdd' 367.5000n '0*vdd' 367.5500n '1*vdd' 370.0000n '1*vdd' 370.0500n '0*vdd' 372.5000n '0*vdd' 372.5500n '1*vdd' 375.0000n '1*vdd' 375.0500n '0*vdd' 377.5000n '0*vdd' 377.5500n '1*vdd' 380.0000n '1*vdd' 380.0500n '0*vdd' 382.5000n '0*vdd' 382.5500n '1*vdd' 385.0000n '1*vdd' 385.0500n '0*vdd' 387.5000n '0*vdd' 387.5500n '1*vdd' 390.0000n '1*vdd' 390.0500n '0*vdd' 392.5000n '0*vdd' 392.5500n '1*vdd' 395.0000n '1*vdd' 395.0500n '0*vdd' 397.5000n '0*vdd' 397.5500n '1*vdd' 400.0000n '1*vdd' 400.0500n '0*vdd' 402.5000n '0*vdd' 402.5500n '1*vdd' 405.0000n '1*vdd' 405.0500n '0*vdd' 407.5000n '0*vdd' 407.5500n '1*vdd' 410.0000n '1*vdd' 410.0500n '0*vdd' 412.5000n '0*vdd' 412.5500n '1*vdd' 415.0000n '1*vdd' 415.0500n '0*vdd' 417.5000n '0*vdd' 417.5500n '1*vdd' 420.0000n '1*vdd' 420.0500n '0*vdd' 422.5000n '0*vdd' 422.5500n '1*vdd' 425.0000n '1*vdd' 425.0500n '0*vdd' 427.5000n '0*vdd' 427.5500n '1*vdd' 430.0000n '1*vdd' 430.0500n '0*vdd' 432.5000n '0*vdd' 432.5500n '1*vdd' 435.0000n '1*vdd' 435.0500n '0*vdd' 437.5000n '0*vdd' 437.5500n '1*vdd' 440.0000n '1*vdd' 440.0500n '0*vdd' 442.5000n '0*vdd' 442.5500n '1*vdd' 445.0000n '1*vdd' 445.0500n '0*vdd' 447.5000n '0*vdd' 447.5500n '1*vdd' 450.0000n '1*vdd' 450.0500n '0*vdd' 452.5000n '0*vdd' 452.5500n '1*vdd' 455.0000n '1*vdd' 455.0500n '0*vdd' 457.5000n '0*vdd' 457.5500n '1*vdd' 460.0000n '1*vdd' 460.0500n '0*vdd' 462.5000n '0*vdd' 462.5500n '1*vdd' 465.0000n '1*vdd' 465.0500n '0*vdd' 467.5000n '0*vdd' 467.5500n '1*vdd' 470.0000n '1*vdd' 470.0500n '0*vdd' 472.5000n '0*vdd' 472.5500n '1*vdd' 475.0000n '1*vdd' 475.0500n '0*vdd' 477.5000n '0*vdd' 477.5500n '1*vdd' 480.0000n '1*vdd' 480.0500n '0*vdd' 482.5000n '0*vdd' 482.5500n '1*vdd' 485.0000n '1*vdd' 485.0500n '0*vdd' 487.5000n '0*vdd' 487.5500n '1*vdd' 490.0000n '1*vdd' 490.0500n '0*vdd' 492.5000n '0*vdd' 492.5500n '1*vdd' 495.0000n '1*vdd' 495.0500n '0*vdd' 497.5000n '0*vdd' 497.5500n '1*vdd' 500.0000n '1*vdd' 500.0500n '0*vdd' 502.5000n '0*vdd' 502.5500n '1*vdd' 505.0000n '1*vdd' 505.0500n '0*vdd' 507.5000n '0*vdd' 507.5500n '1*vdd' 510.0000n '1*vdd' 510.0500n '0*vdd' 512.5000n '0*vdd' 512.5500n '1*vdd')
vddff50 ddff50 0 pwl(0 '0*vdd' 17.5000n '0*vdd' 17.5500n '1*vdd' 32.5000n '1*vdd' 32.5500n '0*vdd' 42.5000n '0*vdd' 42.5500n '1*vdd' 47.5000n '1*vdd' 47.5500n '0*vdd' 67.5000n '0*vdd' 67.5500n '1*vdd' 77.5000n '1*vdd' 77.5500n '0*vdd' 82.5000n '0*vdd' 82.5500n '1*vdd' 87.5000n '1*vdd' 87.5500n '0*vdd' 92.5000n '0*vdd' 92.5500n '1*vdd' 112.5000n '1*vdd' 112.5500n '0*vdd' 117.5000n '0*vdd' 117.5500n '1*vdd' 122.5000n '1*vdd' 122.5500n '0*vdd' 132.5000n '0*vdd' 132.5500n '1*vdd' 137.5000n '1*vdd' 137.5500n '0*vdd' 142.5000n '0*vdd' 142.5500n '1*vdd' 152.5000n '1*vdd' 152.5500n '0*vdd' 157.5000n '0*vdd' 157.5500n '1*vdd' 172.5000n '1*vdd' 172.5500n '0*vdd' 177.5000n '0*vdd' 177.5500n '1*vdd' 192.5000n '1*vdd' 192.5500n '0*vdd' 222.5000n '0*vdd' 222.5500n '1*vdd' 232.5000n '1*vdd' 232.5500n '0*vdd' 247.5000n '0*vdd' 247.5500n '1*vdd' 252.5000n '1*vdd' 252.5500n '0*vdd' 272.5000n '0*vdd' 272.5500n '1*vdd' 277.5000n '1*vdd' 277.5500n '0*vdd' 287.5000n '0*vdd' 287.5500n '1*vdd' 307.5000n '1*vdd' 307.5500n '0*vdd' 312.5000n '0*vdd' 312.5500n '1*vdd' 327.5000n '1*vdd' 327.5500n '0*vdd' 332.5000n '0*vdd' 332.5500n '1*vdd' 337.5000n '1*vdd' 337.5500n '0*vdd' 347.5000n '0*vdd' 347.5500n '1*vdd' 367.5000n '1*vdd' 367.5500n '0*vdd' 372.5000n '0*vdd' 372.5500n '1*vdd' 402.5000n '1*vdd' 402.5500n '0*vdd' 417.5000n '0*vdd' 417.5500n '1*vdd' 422.5000n '1*vdd' 422.5500n '0*vdd' 432.5000n '0*vdd' 432.5500n '1*vdd' 437.5000n '1*vdd' 437.5500n '0*vdd' 442.5000n '0*vdd' 442.5500n '1*vdd' 452.5000n '1*vdd' 452.5500n '0*vdd' 477.5000n '0*vdd' 477.5500n '1*vdd' 482.5000n '1*vdd' 482.5500n '0*vdd' 492.5000n '0*vdd' 492.5500n '1*vdd')
vsdff50 vsdff50 0 {vdd}
vbcdff50 vbcdff50 0 {vdd}
vrcdff50 vrcdff50 0 {vdd}
xbcdff50 pcdff50 cdff50 vbcdff50 0 sg13g2_buf_1
xrcdff50 rcdff50 cdff50 vrcdff50 0 sg13g2_buf_1
vbddff50 vbddff50 0 {vdd}
vrddff50 vrddff50 0 {vdd}
xbddff50 pddff50 ddff50 vbddff50 0 sg13g2_buf_1
xrddff50 rddff50 ddff50 vrddff50 0 sg13g2_buf_1
cqdff50 qdff50 0 5.0f
xdff50 qdff50 qndff50 pcdff50 pddff50 vsdff50 vsdff50 0 sg13g2_dfrbp_1
* clock pin charge of each cell, D held low, Q at 0 before the measured edge
vcp cp 0 pwl(0 0 5n 0 5.1n '{vdd}' 7.5n '{vdd}' 7.6n 0 10n 0 10.1n '{vdd}')
vpdet cp pdet 0
vpdff cp pdff 0
vsp vsp 0 {vdd}
xpdet pdet 0 qpdet vsp 0 wi_detff_1
xpdff qpdff qnpdff pdff 0 vsp vsp 0 sg13g2_dfrbp_1
.control
set num_threads=1
tran 1p 515.0n 0 20p
meas tran vsup find v(vsdet05) at=514.0n
meas tran qsdet05 integ i(vsdet05) from=10.0n to=515.0n
meas tran qbcdet05 integ i(vbcdet05) from=10.0n to=515.0n
meas tran qrcdet05 integ i(vrcdet05) from=10.0n to=515.0n
meas tran qbddet05 integ i(vbddet05) from=10.0n to=515.0n
meas tran qrddet05 integ i(vrddet05) from=10.0n to=515.0n
let kdet05 = vsup * (qrcdet05 - qbcdet05) / 100
let edet05 = (vsup * (qrddet05 - qbddet05 - qsdet05)) / 100 + kdet05
meas tran qsdff05 integ i(vsdff05) from=10.0n to=515.0n
meas tran qbcdff05 integ i(vbcdff05) from=10.0n to=515.0n
meas tran qrcdff05 integ i(vrcdff05) from=10.0n to=515.0n
meas tran qbddff05 integ i(vbddff05) from=10.0n to=515.0n
meas tran qrddff05 integ i(vrddff05) from=10.0n to=515.0n
let kdff05 = vsup * (qrcdff05 - qbcdff05) / 100
let edff05 = (vsup * (qrddff05 - qbddff05 - qsdff05)) / 100 + kdff05
meas tran qsdet15 integ i(vsdet15) from=10.0n to=515.0n
meas tran qbcdet15 integ i(vbcdet15) from=10.0n to=515.0n
meas tran qrcdet15 integ i(vrcdet15) from=10.0n to=515.0n
meas tran qbddet15 integ i(vbddet15) from=10.0n to=515.0n
meas tran qrddet15 integ i(vrddet15) from=10.0n to=515.0n
let kdet15 = vsup * (qrcdet15 - qbcdet15) / 100
let edet15 = (vsup * (qrddet15 - qbddet15 - qsdet15)) / 100 + kdet15
meas tran qsdff15 integ i(vsdff15) from=10.0n to=515.0n
meas tran qbcdff15 integ i(vbcdff15) from=10.0n to=515.0n
meas tran qrcdff15 integ i(vrcdff15) from=10.0n to=515.0n
meas tran qbddff15 integ i(vbddff15) from=10.0n to=515.0n
meas tran qrddff15 integ i(vrddff15) from=10.0n to=515.0n
let kdff15 = vsup * (qrcdff15 - qbcdff15) / 100
let edff15 = (vsup * (qrddff15 - qbddff15 - qsdff15)) / 100 + kdff15
meas tran qsdet50 integ i(vsdet50) from=10.0n to=515.0n
meas tran qbcdet50 integ i(vbcdet50) from=10.0n to=515.0n
meas tran qrcdet50 integ i(vrcdet50) from=10.0n to=515.0n
meas tran qbddet50 integ i(vbddet50) from=10.0n to=515.0n
meas tran qrddet50 integ i(vrddet50) from=10.0n to=515.0n
let kdet50 = vsup * (qrcdet50 - qbcdet50) / 100
let edet50 = (vsup * (qrddet50 - qbddet50 - qsdet50)) / 100 + kdet50
meas tran qsdff50 integ i(vsdff50) from=10.0n to=515.0n
meas tran qbcdff50 integ i(vbcdff50) from=10.0n to=515.0n
meas tran qrcdff50 integ i(vrcdff50) from=10.0n to=515.0n
meas tran qbddff50 integ i(vbddff50) from=10.0n to=515.0n
meas tran qrddff50 integ i(vrddff50) from=10.0n to=515.0n
let kdff50 = vsup * (qrcdff50 - qbcdff50) / 100
let edff50 = (vsup * (qrddff50 - qbddff50 - qsdff50)) / 100 + kdff50
meas tran cpdet integ i(vpdet) from=9.5n to=12.0n
meas tran cpdff integ i(vpdff) from=9.5n to=12.0n
let a = cpdet / vsup * 1e15
let b = cpdff / vsup * 1e15
echo "detff_clock_pin_ff = $&a"
echo "dfrbp_clock_pin_ff = $&b"
let r = edet05 / edff05
let a = edet05 * 1e15
let b = edff05 * 1e15
let c = kdet05 * 1e15
let d = kdff05 * 1e15
echo "ratio_a05 = $&r"
echo "detff_a05_fj = $&a"
echo "dfrbp_a05_fj = $&b"
echo "detff_clock_a05_fj = $&c"
echo "dfrbp_clock_a05_fj = $&d"
let r = edet15 / edff15
let a = edet15 * 1e15
let b = edff15 * 1e15
let c = kdet15 * 1e15
let d = kdff15 * 1e15
echo "ratio_a15 = $&r"
echo "detff_a15_fj = $&a"
echo "dfrbp_a15_fj = $&b"
echo "detff_clock_a15_fj = $&c"
echo "dfrbp_clock_a15_fj = $&d"
let r = edet50 / edff50
let a = edet50 * 1e15
let b = edff50 * 1e15
let c = kdet50 * 1e15
let d = kdff50 * 1e15
echo "ratio_a50 = $&r"
echo "detff_a50_fj = $&a"
echo "dfrbp_a50_fj = $&b"
echo "detff_clock_a50_fj = $&c"
echo "dfrbp_clock_a50_fj = $&d"
.endc
.end
