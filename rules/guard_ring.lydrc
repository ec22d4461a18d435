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

def box_text(box)
  box = box.to_dtype(dbu)
  "(%.3f, %.3f; %.3f, %.3f)" % [box.left, box.bottom, box.right, box.top]
end

def where(layer)
  box_text(layer.data.each { |polygon| break polygon.bbox })
end

def microns(length)
  "%.3f" % (length * dbu)
end

# contact minimums, per um of side
#
# A 0.41 um ring holds one row of contacts, and the kit allows at most one
# licon per 0.34 um (licon.1, licon.2) and one mcon per 0.36 um (ct.1, ct.2).
# A full row on a side of length L holds at least floor((L - 0.17) / pitch)
# contacts wherever Magic's grid falls, which meets 2.4 licon and 2.2 mcon per
# um on every side of 2.55 um or more. The rings of the library's cells carry
# 2.83 licon and 2.63 mcon per um or more. A long side may lose about one
# contact in five and still pass, which is intended, since the met1 strap
# carries the current along the side.
LICON_PER_UM = Rational(24, 10)
MCON_PER_UM = Rational(22, 10)

def side_name(edge)
  # hole outlines run clockwise, so the tap lies to the left of each edge
  if edge.dx == 0
    edge.dy > 0 ? "left" : "right"
  elsif edge.dy == 0
    edge.dx > 0 ? "top" : "bottom"
  else
    "slanted"
  end
end

Side = Struct.new(:name, :edge, :strip)

# each side is the strip of tap straight outward of one hole edge, so it ends
# at the corner squares and a corner contact counts for neither neighbouring side
def ring_sides(polygon, hole)
  tap = RBA::Region::new(polygon)
  reach = polygon.bbox.width + polygon.bbox.height
  outline = hole.dup
  outline.compress(true)
  sides = []
  outline.each_edge do |edge|
    edges = RBA::Edges::new(edge)
    strip = (edges.extended_out(reach) &amp; tap).interacting(edges.extended_out(1))
    sides &lt;&lt; Side.new(side_name(edge), edge, strip)
  end
  sides
end

def bare_sides(ring, licon)
  bare = RBA::Region::new
  contacts = licon.data.dup
  ring.data.each do |polygon|
    RBA::Region::new(polygon).holes.each do |hole|
      ring_sides(polygon, hole).each do |side|
        bare += side.strip if contacts.inside(side.strip).is_empty?
      end
    end
  end
  DRC::DRCLayer::new(self, bare)
end

# the rings whose hole holds a gate, each as its sides and its centre line
def guard_rings(ring, gate)
  rings = []
  ring.data.each do |polygon|
    RBA::Region::new(polygon).holes.each do |hole|
      next if gate.data.inside(RBA::Region::new(hole)).is_empty?
      sides = ring_sides(polygon, hole)
      width = sides.map { |side| side.strip.area / side.edge.length }.min
      # a strap must cover the centre line of every side from corner centre to
      # corner centre, and an edge lying on the line does not cover it
      centre = RBA::Region::new(hole).sized(width / 2)
      rings &lt;&lt; { :polygon => polygon, :sides => sides, :centre => centre }
    end
  end
  rings
end

# gaps of a strap along the centre line, one entry per broken side
def broken_sides(rings, strap)
  broken = []
  rings.each do |ring|
    ring[:centre].each do |loop|
      loop.each_edge do |edge|
        gaps = RBA::Edges::new(edge).outside_part(strap).merged
        next if gaps.is_empty?
        longest = gaps.each.max_by(&amp;:length)
        broken &lt;&lt; { :name => side_name(edge), :gap => longest, :gaps => gaps }
      end
    end
  end
  broken
end

def contact_counts(rings, contacts, rate)
  counts = []
  rings.each do |ring|
    ring[:sides].each do |side|
      length = Rational((side.edge.length * dbu * 1000).round, 1000)
      count = contacts.inside(side.strip).count
      counts &lt;&lt; { :side => side, :count => count, :needed => (rate * length).ceil,
                  :density => Rational(count) / length }
    end
  end
  counts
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
  li = input(67, 20)
  mcon = input(67, 44)
  met1 = input(68, 20)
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

  # contacts count only where li, and for mcon met1 too, covers them, since
  # without those layers they join nothing
  li_strap = li.data.merged
  met1_strap = met1.data.merged
  landed_licon = licon.data.merged.inside(li_strap)
  landed_mcon = mcon.data.merged.inside(li_strap &amp; met1_strap)

  # straps and contacts of every ring around a gate
  checks = [[p_ring, "p+"], [n_ring, "n+"]].map do |ring, kind|
    rings = guard_rings(ring, gate)
    {
      :kind => kind,
      :rings => rings,
      :met1 => broken_sides(rings, met1_strap),
      :li => broken_sides(rings, li_strap),
      :licon => contact_counts(rings, landed_licon, LICON_PER_UM),
      :mcon => contact_counts(rings, landed_mcon, MCON_PER_UM),
    }
  end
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
  checks.each do |check|
    prefix = "#{check[:kind][0]}_ring"
    [:met1, :li].each do |layer|
      gaps = RBA::Edges::new
      check[layer].each { |entry| gaps += entry[:gaps] }
      DRC::DRCLayer::new(self, gaps).output("#{prefix}_#{layer}_gap", "#{check[:kind]} ring centre line without #{layer}")
    end
    [[:licon, LICON_PER_UM], [:mcon, MCON_PER_UM]].each do |layer, rate|
      thin = RBA::Region::new
      check[layer].each { |entry| thin += entry[:side].strip if entry[:count] &lt; entry[:needed] }
      DRC::DRCLayer::new(self, thin).output("#{prefix}_few_#{layer}", "#{check[:kind]} ring side with under #{rate.to_f} #{layer} per um")
    end
  end
end

# side counts
checks.each do |check|
  check[:rings].each do |ring|
    sides = ring[:sides].map do |side|
      licons = check[:licon].find { |entry| entry[:side].equal?(side) }[:count]
      mcons = check[:mcon].find { |entry| entry[:side].equal?(side) }[:count]
      "#{side.name} #{microns(side.edge.length)} um #{licons} licon #{mcons} mcon"
    end
    $stdout.puts "guard ring: #{check[:kind]} ring at #{box_text(ring[:polygon].bbox)}: #{sides.join(', ')}"
  end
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
checks.each do |check|
  kind = check[:kind]
  [[:met1, "met1"], [:li, "li"]].each do |key, layer|
    broken = check[key]
    next if broken.empty?
    worst = broken.max_by { |entry| entry[:gap].length }
    failures &lt;&lt; "#{layer} strap broken on #{counted(broken.size, 'side')} of #{kind} rings, longest gap " \
                "#{microns(worst[:gap].length)} um on a #{worst[:name]} side at #{box_text(worst[:gap].bbox)}"
  end
  [[:licon, "licon", LICON_PER_UM], [:mcon, "mcon", MCON_PER_UM]].each do |key, layer, rate|
    short = check[key].select { |entry| entry[:count] &lt; entry[:needed] }
    next if short.empty?
    worst = short.min_by { |entry| entry[:density] }
    side = worst[:side]
    failures &lt;&lt; "too few #{layer} on #{counted(short.size, 'side')} of #{kind} rings (at least #{rate.to_f} per um), " \
                "worst #{worst[:count]} of #{worst[:needed]} on a #{side.name} side of #{microns(side.edge.length)} um " \
                "at #{box_text(side.strip.bbox)}"
  end
end

unless failures.empty?
  failures.each { |failure| $stdout.puts "guard ring: #{failure}" }
  $stdout.flush
  exit 1
end

puts "guard ring: #{counted(gate.count, 'gate')} inside closed, contacted rings (#{nmos.count} NMOS, #{pmos.count} PMOS)"
</text>
</klayout-macro>
