<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Guard rings around every transistor gate</description>
 <version/>
 <category>drc</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>false</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name>drc_scripts</group-name>
 <menu-path>tools_menu.drc.end</menu-path>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text>
# a failure prints one line and exits 1 rather than raising, which keeps the
# ruby backtrace out of the message
def stop(reason)
  $stdout.puts "guard ring: #{reason}"
  $stdout.flush
  exit 1
end

def counted(count, noun)
  "#{count} #{noun}#{count == 1 ? '' : 's'}"
end

def where(layer)
  box = layer.data.each { |polygon| break polygon.bbox }.to_dtype(dbu)
  "(%.3f, %.3f; %.3f, %.3f)" % [box.left, box.bottom, box.right, box.top]
end

# each side is the strip of tap straight outward of one hole edge, so it ends
# at the corner squares and a corner licon counts for neither neighbouring side
def bare_sides(ring, licon)
  bare = RBA::Region::new
  contacts = licon.data.dup
  ring.data.each do |polygon|
    tap = RBA::Region::new(polygon)
    reach = polygon.bbox.width + polygon.bbox.height
    tap.holes.each do |hole|
      outline = hole.dup
      outline.compress(true)
      outline.each_edge do |edge|
        edges = RBA::Edges::new(edge)
        side = (edges.extended_out(reach) &amp; tap).interacting(edges.extended_out(1))
        bare += side if contacts.inside(side).is_empty?
      end
    end
  end
  DRC::DRCLayer::new(self, bare)
end

# input
stop("no layout given, run with -rd gds=LAYOUT.gds") if $gds.to_s.strip.empty?
stop("no file at #{$gds}") unless File.file?($gds)
stop("cannot read #{$gds}") unless File.readable?($gds)

begin
  stream = RBA::Layout::new
  stream.read($gds)
rescue => error
  stop("cannot read #{$gds} (#{error.message.lines.first.to_s.strip})")
end
tops = stream.top_cells
stop("#{$gds} has no top cell") if tops.empty?
stop("#{$gds} has #{tops.size} top cells (#{tops.map(&amp;:name).join(', ')})") if tops.size > 1

begin
  source($gds, tops[0].name)

  # expand the report path here, because klayout resolves a relative one
  # against the folder of the layout rather than the working directory
  keep_report = !$report.to_s.strip.empty?
  report("guard ring", File.expand_path($report)) if keep_report

  # layers
  nwell = input(64, 20)
  diff = input(65, 20)
  tap = input(65, 44)
  poly = input(66, 20)
  licon = input(66, 44)
  nsdm = input(93, 44)
  psdm = input(94, 20)

  # gates by type
  gate = (poly &amp; diff).merged
  stop("no transistor gate (poly over diff) in #{$gds}") if gate.is_empty?
  nmos = gate.outside(nwell).inside(nsdm)
  pmos = gate.inside(nwell).inside(psdm)
  untyped = gate.not_interacting(nmos).not_interacting(pmos)

  # rings by type
  p_ring = ((tap &amp; psdm) - nwell).merged
  n_ring = (tap &amp; nsdm &amp; nwell).merged

  # gates in a ring hole
  loose_nmos = nmos.not_inside(p_ring.holes)
  loose_pmos = pmos.not_inside(n_ring.holes)

  # licon on every side
  bare_p = bare_sides(p_ring, licon)
  bare_n = bare_sides(n_ring, licon)
rescue => error
  stop("check could not run on #{$gds} (#{error.message.lines.first.to_s.strip})")
end

# report
if keep_report
  untyped.output("untyped_gate", "gate neither NMOS (nsdm, outside nwell) nor PMOS (psdm, in nwell)")
  loose_nmos.output("nmos_outside_ring", "NMOS gate outside every closed p+ ring")
  loose_pmos.output("pmos_outside_ring", "PMOS gate outside every closed n+ ring")
  bare_p.output("p_ring_side_bare", "p+ ring side without licon")
  bare_n.output("n_ring_side_bare", "n+ ring side without licon")
end

# verdict
failures = []
unless untyped.is_empty?
  failures &lt;&lt; "#{counted(untyped.count, 'gate')} neither NMOS (nsdm, outside nwell) nor PMOS (psdm, in nwell), first at #{where(untyped)}"
end
[[loose_nmos, nmos, "p+", "NMOS"], [loose_pmos, pmos, "n+", "PMOS"]].each do |loose, all, ring, kind|
  next if loose.is_empty?
  failures &lt;&lt; "no closed #{ring} ring around #{loose.count} of #{all.count} #{kind} gates, first at #{where(loose)}"
end
[[bare_p, "p+"], [bare_n, "n+"]].each do |bare, ring|
  next if bare.is_empty?
  failures &lt;&lt; "no licon on #{counted(bare.count, 'side')} of #{ring} rings, first at #{where(bare)}"
end

unless failures.empty?
  failures.each { |failure| $stdout.puts "guard ring: #{failure}" }
  $stdout.flush
  exit 1
end

puts "guard ring: #{counted(gate.count, 'gate')} inside closed, contacted rings (#{nmos.count} NMOS, #{pmos.count} PMOS)"
</text>
</klayout-macro>
