# Render cells of a GDS to PNGs with the kit's layer properties.
#   klayout -zz -r layout/png.rb -rd lib=<gds> -rd dir=<out dir> [-rd cells=a,b] [-rd lyp=<lyp>]
#   [-rd size=WxH] (pixels, default 600x900)
lv = RBA::LayoutView.new
lv.load_layout($lib, 0)
lv.load_layer_props($lyp) if defined?($lyp) && $lyp
ly = lv.cellview(0).layout
only = defined?($cells) && $cells ? $cells.split(',') : nil
ly.top_cells.each do |c|
  next if only && !only.include?(c.name)
  lv.select_cell(c.cell_index, 0)
  lv.max_hier
  lv.zoom_fit
  w, h = (defined?($size) && $size ? $size : '600x900').split('x').map(&:to_i)
  lv.save_image(File.join($dir, "#{c.name}.png"), w, h)
end
