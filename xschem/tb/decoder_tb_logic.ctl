.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every node at the 16 codes
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  wrdata logic_code{$code}.data all
  destroy all
end
.endc
