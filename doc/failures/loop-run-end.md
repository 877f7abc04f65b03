The first lock-skew settling run at slow (50 periods, band 7, gain 4) ended 0.5 ns after its last REF edge, as the loop runs did. At slow the PFD activity starts 0.38 ns after REF, and the run placed REF with a guessed receiver delay, so the activity of the last edge had not begun when the run ended and the figure extraction refused the pulse gaps of the last period ("the run ends before the next PFD activity"). The settling runs now end 2 ns after their last REF edge, and the transistor runs 1 ns after it.
