# docs/template.png: a template-only cell (rails, taps, CMOS well and pSD bands, the STSCL bias
# tracks on Metal2, the load-well keep-out as NWell outlines at the limits).
#   klayout -zz -r layout/template_png.rb -rd out=docs/template.png -rd lyp=<sg13g2.lyp>
require_relative 'lib/romux_layout'

module Romux
  class TemplateCell < Cell
    def placement
      self.width = 12 * SITE_W
    end

    def routing
      s = T['bias_tracks']['width'] / 2
      %w[VBN1 VBN2 VBP].each do |n|
        T['bias_tracks'][n].each do |y|
          box('Metal2', 0, y - s, width, y + s)
          box('Metal2.pin', 0, y - s, width, y + s)
          text('Metal2.text', n, width / 2, y)
        end
      end
    end
  end
end
ly = RBA::Layout.new
ly.dbu = 0.001
Romux::TemplateCell.new(ly, 'romux_template').build
tmp = File.join(Romux::ROOT, 'build', 'gds', 'romux_template.gds')
ly.write(tmp)
lv = RBA::LayoutView.new
lv.load_layout(tmp, 0)
lv.load_layer_props($lyp)
lv.max_hier
lv.zoom_fit
lv.save_image($out, 800, 1000)
