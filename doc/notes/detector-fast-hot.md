# Detector bench at fast and hot with low supply

At ff, 1.14 V and 125 C with bcs passives and 45 % duty the period monitor's worst reading error
was 791.1 ps, against 3 ps. Before DPA the replayed periods were 877.9, 1972.5, 879.7 and 2669.9 ps
and the readings 481, 2213, 2193 and 3359, so the third period was read as about the second's
length, as if the state decode had taken the wrong pair of edges. The bench's decode hold was
8.1 ps there. After DPA the periods were 1583.5, 1635.4, 1555.0 and 1626.1 ps and the errors 2.4,
-4.3, 5.6 and -3.6 ps. Each reading's difference from the mean was about 12 % smaller than the
period's, so the bench's fitted detector step of 0.539 ps sits below the step that the readings
show in that code range, about 0.61 ps, the effect listed under period_monitor at the CI corners.
The misread before DPA was not traced further. Neither was mended here, and the crossing is listed
as unmet.
