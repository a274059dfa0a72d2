# klayout -zz -r layout/plot.py -rd gds=GDS -rd png=PNG
import pya

width = globals().get("width", 1400)
height = globals().get("height", 700)
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
hidden = {(64, 20), (93, 44), (94, 20), (95, 20), (125, 44), (86, 20), (66, 13), (235, 4)}
shown = {(65, 20): 0x00a000, (65, 44): 0x70c070, (66, 20): 0xd02020, (67, 20): 0x9060c0,
         (68, 20): 0x2060e0, (69, 20): 0xe0a000, (70, 20): 0x20b0b0, (71, 20): 0xa0a0a0,
         (89, 44): 0xe060c0}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    key = (props.source_layer, props.source_datatype)
    if key in hidden or key not in shown:
        props.visible = False
    else:
        props.fill_color = shown[key]
        props.frame_color = shown[key]
        props.dither_pattern = 1
    view.set_layer_properties(it, props)
    it.next()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, int(width), int(height))
