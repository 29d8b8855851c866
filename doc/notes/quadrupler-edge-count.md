# quadrupler edge count

The edge count first used windows that start at each reference rising edge. At typical and
55 % duty the ref_x4 edge made by B fall arrives about 6.4 ns after the reference rises, so while
the dtc delays settled in the first cycles that edge crossed the window boundary and one window
held three edges although no edge was lost. Each window now starts in the middle of the widest
gap between ref_x4 edges, taken over all cycles, so an edge near the reference edge stays in one
window.
