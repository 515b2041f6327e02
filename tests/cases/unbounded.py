import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("omdcvs_fill")
top.shapes(layout.layer(64, 20)).insert(pya.Box(-190, 2720, 650, 4270))
top.shapes(layout.layer(68, 20)).insert(pya.Box(0, -240, 460, 240))
layout.write(gds)
