# romux fillers: rails, taps and the CMOS well/implant bands of the template, no devices.
# romux_fill_1, _2, _4 (sites). Taps are in every cell (template taps.policy), so no tap cell.
require_relative '../../layout/lib/romux_layout'

module Romux
  class Fill < Cell
    def initialize(layout, name, opts = {}, sites = 1)
      super(layout, name, opts)
      @sites = sites
    end

    def placement
      self.width = @sites * SITE_W
    end
  end

  ['romux_fill_1', 'romux_fill_2', 'romux_fill_4'].each { |n| CELLS << [Fill, n, [n.split('_').last.to_i]] }
end
