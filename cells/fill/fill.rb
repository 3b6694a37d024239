# romux fillers: rails, taps and the CMOS well/implant bands of the template, no devices.
# romux_fill_1, _2, _4 (sites). Taps are in every cell (template taps.policy), so no tap cell.
require_relative '../../layout/lib/romux_layout'

module Romux
  class Fill < Cell
    def initialize(layout, name, sites = 1)
      super(layout, name)
      @sites = sites
    end

    def placement
      self.width = @sites * SITE_W
    end
  end

  # STSCL fillers: rails and ptaps as the STSCL cells (no VDD well), the bias tracks full
  # width as metal alone (no pin or label: a filler has no room for the straps that would make
  # the two copies one net), so a filled STSCL row keeps every bias track continuous
  class FillSCL < Fill
    def rails
      scl_rails(nets: [])
    end
  end

  # (no 1-site one: a site of bias track alone is below the Metal2 min area, M2.d)
  ['romux_fill_scl_2', 'romux_fill_scl_4'].each { |n| CELLS << [FillSCL, n, [n.split('_').last.to_i]] }
  ['romux_fill_1', 'romux_fill_2', 'romux_fill_4'].each { |n| CELLS << [Fill, n, [n.split('_').last.to_i]] }
end
