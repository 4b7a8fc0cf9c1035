import pya

# gds and png come from klayout -rd
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')

# drawn layers only, each in its own colour
colours = {(64, 20): 0xc0c0ff, (65, 20): 0x40a040, (66, 20): 0xd03030, (67, 20): 0x9060c0,
           (68, 20): 0x3060d0, (69, 20): 0xd0a000, (70, 20): 0x00a0a0, (71, 20): 0x806040,
           (89, 44): 0xff60a0, (86, 20): 0x808080}
layers = []
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    key = (node.source_layer, node.source_datatype)
    if key in colours:
        node.visible = True
        node.fill_color = colours[key]
        node.frame_color = colours[key]
        node.dither_pattern = 1
    else:
        node.visible = False
    view.set_layer_properties(iterator, node)
    iterator.next()
view.zoom_fit()
view.save_image(png, 700, 900)
