# Window XOR of every romux cell against every kit standard cell (tech/template.yaml xor:).
#   klayout -zz -r layout/xor.rb -rd lib=build/gds/romux.gds -rd kit=<sg13g2_stdcell.gds> -rd out=<json>
#     [-rd cells=name,name]
# Each half of a double-height cell (the lower half as drawn, the upper half mirrored about the
# VDD line so it reads like a single-height cell) is compared with each kit cell, mirrored in x
# or not, slid along the row on the site grid. The XOR is taken over the xor: layers, inside
# the kit cell's outline; a window whose XOR area is below min_fraction of the kit cell's area
# is flagged. A per-column area sum gives a lower bound of each window's XOR
# (|area(a) - area(b)| <= area(a ^ b)), so the exact XOR is run only where that bound is low.
# Writes {"min_fraction": f, "cells": {cell: {"flagged": [window..], "closest": window|null}}},
# window = {kit, half, mirror, x, xor_um2, fraction}; closest is the lowest exact fraction seen,
# lower_bound the lowest bound over every window (the margin of a cell no window came near).
require 'json'
require_relative 'lib/romux_layout'

X = Romux::T['xor']
FRAC = X['min_fraction'].to_f
SITE = Romux::SITE_W
HALF = Romux::MID
PRB = Romux::T['layers']['prBoundary']

read = lambda do |path|
  raise "xor: no file #{path}" unless File.exist?(path)
  ly = RBA::Layout.new
  ly.read(path)
  ly
end

def layer_regions(ly, cell)
  X['layers'].map do |n|
    li = ly.find_layer(*Romux::T['layers'].fetch(n))
    li ? RBA::Region.new(cell.begin_shapes_rec(li)).merged : RBA::Region.new
  end
end

def outline(ly, cell)
  li = ly.find_layer(*PRB)
  b = li ? cell.bbox_per_layer(li) : RBA::Box.new
  raise "xor: #{cell.name} has no prBoundary" if b.empty?
  b
end

ours = read.call($lib)
kit = read.call($kit)
raise 'xor: the library and the kit differ in database unit' unless (ours.dbu - kit.dbu).abs < 1e-12
dbu = ours.dbu
site = (SITE / dbu).round
hh = (HALF / dbu).round

# kit cells: per layer, clipped to the outline, as drawn and mirrored in x
kits = []
kit.top_cells.each do |c|
  next unless c.name.start_with?('sg13g2_')
  b = outline(kit, c)
  raise "xor: #{c.name} is not #{HALF} um high" unless b.height == hh
  w = b.width
  clip = RBA::Region.new(RBA::Box.new(0, 0, w, hh))
  regs = layer_regions(kit, c).map { |r| r.moved(-b.left, -b.bottom) & clip }
  mir = RBA::Trans.new(RBA::Trans::M90, w, 0)
  kits << { name: c.name, w: w, area: w * hh, regs: { false => regs, true => regs.map { |r| r.transformed(mir) } },
            areas: regs.map(&:area) }
end
raise "xor: no kit cells in #{$kit}" if kits.empty?

only = defined?($cells) && $cells ? $cells.split(',') : nil
res = {}
ours.top_cells.sort_by(&:name).each do |c|
  next if only && !only.include?(c.name)
  b = outline(ours, c)
  w = b.width
  h = b.height
  raise "xor: #{c.name} is not #{2 * HALF} um high" unless h == 2 * hh
  regs = layer_regions(ours, c).map { |r| r.moved(-b.left, -b.bottom) }
  clip = RBA::Region.new(RBA::Box.new(0, 0, w, hh))
  up = RBA::Trans.new(RBA::Trans::M0, 0, 2 * hh)
  halves = { 'lower' => regs.map { |r| r & clip }, 'upper' => regs.map { |r| r.transformed(up) & clip } }
  ncol = w / site
  flagged = []
  closest = nil
  bound = nil
  halves.each do |half, hr|
    cols = hr.map { |r| (0...ncol).map { |j| (r & RBA::Region.new(RBA::Box.new(j * site, 0, (j + 1) * site, hh))).area } }
    kits.each do |k|
      n = k[:w] / site
      next if n > ncol
      thr = FRAC * k[:area]
      (0..ncol - n).each do |j|
        lb = cols.each_with_index.sum { |col, l| (col[j, n].sum - k[:areas][l]).abs }
        bound = lb.to_f / k[:area] if bound.nil? || lb.to_f / k[:area] < bound
        next if lb >= thr
        win = RBA::Region.new(RBA::Box.new(j * site, 0, (j + n) * site, hh))
        sub = hr.map { |r| (r & win).moved(-j * site, 0) }
        [false, true].each do |m|
          x = sub.each_with_index.sum { |r, l| (r ^ k[:regs][m][l]).area }
          wd = { 'kit' => k[:name], 'half' => half, 'mirror' => m, 'x' => (j * site * dbu).round(3),
                 'xor_um2' => (x * dbu * dbu).round(4), 'fraction' => (x.to_f / k[:area]).round(5) }
          closest = wd if closest.nil? || wd['fraction'] < closest['fraction']
          flagged << wd if x < thr
        end
      end
    end
  end
  res[c.name] = { 'flagged' => flagged, 'closest' => closest, 'lower_bound' => bound && bound.round(5) }
end
File.write($out, JSON.pretty_generate({ 'min_fraction' => FRAC, 'cells' => res }))
