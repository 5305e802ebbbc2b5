# The kit's DRC deck on several layouts in one KLayout process (flow/check_drc_klayout.sh): KLayout
# takes about 2.4 s of CPU to start, more than the deck needs for a small cell. Each job gets a new
# DRC engine and the deck's own text, as `klayout -b -r DECK -rd input=.. -rd top_cell=.. -rd
# report=..` runs it (the same report, item for item); a job that stops the deck leaves no report,
# which the caller counts as a failure.
#   klayout -b -r drc_jobs.rb -rd deck=DECK -rd jobs=FILE     FILE: "GDS<TAB>TOP<TAB>REPORT" per line
text = File.read($deck)
File.readlines($jobs).each do |line|
  gds, top, rep = line.chomp.split("\t")
  $input, $top_cell, $report = gds, top, rep
  $feol = $beol = $offgrid = "1"
  drc = DRC::DRCEngine::new
  drc._start("DRC: " + $deck)
  begin
    drc.instance_eval(text, $deck)
  rescue => e
    puts "DRC_JOBS: #{top}: #{e}"
  ensure
    drc._finish
  end
end
