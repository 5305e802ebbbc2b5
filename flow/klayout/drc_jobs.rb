# The kit's DRC deck on several layouts in one KLayout process (flow/check_drc_klayout.sh): KLayout
# takes about 2.4 s of CPU to start, more than the deck needs for a small cell. Each job gets a new
# DRC engine and the deck's own text, as `klayout -b -r DECK -rd input=.. -rd top_cell=.. -rd
# report=..` runs it (the same report, item for item). After a job whose deck ran to its end and
# whose report was written it prints "DRC_JOBS: DONE REPORT"; a job that stops the deck prints
# "DRC_JOBS: FAIL REPORT: why" (its report, written by _finish, holds only the rules run before the
# stop). The caller passes a job only on its DONE line and a zero exit status.
#   klayout -b -r drc_jobs.rb -rd deck=DECK -rd jobs=FILE     FILE: "GDS<TAB>TOP<TAB>REPORT" per line
text = File.read($deck)
File.readlines($jobs).each do |line|
  gds, top, rep = line.chomp.split("\t")
  $input, $top_cell, $report = gds, top, rep
  $feol = $beol = $offgrid = "1"
  drc = DRC::DRCEngine::new
  drc._start("DRC: " + $deck)
  done = false
  begin
    drc.instance_eval(text, $deck)
    done = true
  rescue => e
    puts "DRC_JOBS: FAIL #{rep}: #{e}"
  ensure
    drc._finish
  end
  puts "DRC_JOBS: DONE #{rep}" if done
  $stdout.flush
end
