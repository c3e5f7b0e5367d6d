# Wake limit with even counts

With the counter's window opening and closing on rising div4 edges only, every count is even. A limit of 6 then reruns the search whenever at least 131 div4 periods fall in the window, which a ring 2.3 % fast does at about 94 % of clock phases (130.9 periods), and a limit of 7 acts as 8 and misses a ring 3.05 % fast at some phases (131.9 periods). No single limit on even counts separates 2.3 % from 3.05 %. The counter now synchronises the window into each div4 polarity separately, so the count is the number of div4 edges of both polarities in 32 reference periods and odd counts occur. With the limit at 7 the search is certain above 2.73 % and impossible below 2.34 %. The logic bench's wake-offset cases (model, typical bands, 20 MHz, 20 phases each) show no search at ±2.3 % and a search at every phase of ±3.05 % and ±3.2 %.
