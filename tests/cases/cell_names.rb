# Every cell name of a GDS, one a line: klayout -zz -r tests/cases/cell_names.rb -rd gds=LIB.gds
ly = RBA::Layout.new
ly.read($gds)
ly.each_cell { |c| puts c.name }
