* ============================================================================
* noise.inc -- integrated output noise, a part and a group's share
* ============================================================================
* Needs a noise analysis run with a summary (points per summary given), its
* integrated plot current and its spectral plot just before it. The
* integrated plot holds onoise_total and one onoise_total vector for each
* noise generator, each integrated by ngspice over the analysis band; the
* spectral plot holds onoise_spectrum. The deck sets these variables:
*   noise_left_out    onoise_total vectors of the bench's own generators,
*                     left out of every figure
*   noise_part        onoise_total vectors of the part reported on its own
*   noise_group       the prefix of the onoise_total vectors of the group
*                     whose share is reported
*   noise_group_ends  the endings of those vectors; a generator of the group
*                     has the prefix and one of the endings, so that a
*                     device's partial generators (thermal, 1overf, id) are
*                     not counted twice
* Leaves, in a new plot, noise_uv, the rms noise over the band without the
* left-out generators, noise_part_uv, the part's rms noise,
* noise_group_pct, the group's share of the noise power of noise_uv in %,
* noise_group_count, the number of the group's generators, and
* noise_tail_pct, the power above the band in % of that of noise_uv,
* extended from the slope of the spectrum over the band's last decade.
*
* The integrated plot is written to noise_generators.txt in the run's
* folder, and both plots of the analysis are then destroyed: with thousands
* of vectors in memory each command of the loop below would take
* milliseconds. Every listed generator must be found once, or the figures
* that need it are not made; the group must make noise, or its share is not
* made; and noise_uv is not made when the tail holds more than 1 % of the
* power or the spectrum does not fall faster than 1/f at the top, because
* the band then leaves noise out. Each failure prints a line starting
* "error:".

* ----------------------------------------------------------------------------
* Tail above the band, from the spectral plot
* ----------------------------------------------------------------------------

* For a spectral power falling as f^-slope over the last decade, the power
* above the top is the top density times the top frequency/(slope - 1).
* Vectors stay in their plot, so the result leaves as a variable.
set noise_integrated = $curplot
print all > noise_generators.txt
setplot previous
set noise_spectral = $curplot
set noise_tail_power = none
let noise_top = length(frequency) - 1
let noise_top_frequency = frequency[noise_top]
let noise_top_decade = noise_top
while noise_top_decade > 0 and frequency[noise_top_decade] > noise_top_frequency/10*1.0001
  let noise_top_decade = noise_top_decade - 1
end
let noise_top_power = onoise_spectrum[noise_top]^2
let noise_decade_power = onoise_spectrum[noise_top_decade]^2
if noise_top_decade < noise_top and noise_top_power > 0
  let noise_slope = log10(noise_decade_power/noise_top_power)
  let noise_slope = noise_slope/log10(noise_top_frequency/frequency[noise_top_decade])
  if noise_slope > 1
    let noise_tail_power = noise_top_power*noise_top_frequency/(noise_slope - 1)
    set noise_tail_power = "$&noise_tail_power"
  end
end
destroy $noise_spectral $noise_integrated
setplot new

* ----------------------------------------------------------------------------
* Powers of the listed generators and of the group
* ----------------------------------------------------------------------------

let noise_left_power = 0
let noise_part_power = 0
let noise_group_power = 0
let noise_group_count = 0
let noise_left_found = 0
let noise_part_found = 0
let noise_total_found = 0
let noise_left_listed = 0
let noise_part_listed = 0
foreach noise_item $noise_left_out
  let noise_left_listed = noise_left_listed + 1
end
foreach noise_item $noise_part
  let noise_part_listed = noise_part_listed + 1
end

* One line a generator, "name = value"; runs of spaces may reach here as one.
fopen noise_file noise_generators.txt
fread noise_line $noise_file noise_length
while $noise_length >= 0
  strstr noise_at "$noise_line" "onoise_total"
  strstr noise_equals "$noise_line" "="
  if $noise_at = 0 and $noise_equals > 0
    strslice noise_name "$noise_line" 0 $noise_equals
    strstr noise_space "$noise_name" " "
    if $noise_space > 0
      strslice noise_name "$noise_name" 0 $noise_space
    end
    strslice noise_value "$noise_line" $noise_equals 80
    strslice noise_value "$noise_value" 1 79
    set noise_role = none
    strcmp noise_differs "$noise_name" "onoise_total"
    if $noise_differs = 0
      set noise_role = total
    end
    foreach noise_item $noise_left_out
      strcmp noise_differs "$noise_name" "$noise_item"
      if $noise_differs = 0
        set noise_role = left
      end
    end
    foreach noise_item $noise_part
      strcmp noise_differs "$noise_name" "$noise_item"
      if $noise_differs = 0
        set noise_role = part
      end
    end
    * the group: its prefix at the start, one of its endings at the end
    strstr noise_at "$noise_name" "$noise_group"
    if $noise_at = 0
      foreach noise_item $noise_group_ends
        strstr noise_at "$noise_name=" "$noise_item="
        if $noise_at > 0
          set noise_role = group
        end
      end
    end
    strcmp noise_differs "$noise_role" "total"
    if $noise_differs = 0
      let noise_total_power = ($noise_value)^2
      let noise_total_found = noise_total_found + 1
    end
    strcmp noise_differs "$noise_role" "left"
    if $noise_differs = 0
      let noise_left_power = noise_left_power + ($noise_value)^2
      let noise_left_found = noise_left_found + 1
    end
    strcmp noise_differs "$noise_role" "part"
    if $noise_differs = 0
      let noise_part_power = noise_part_power + ($noise_value)^2
      let noise_part_found = noise_part_found + 1
    end
    strcmp noise_differs "$noise_role" "group"
    if $noise_differs = 0
      let noise_group_power = noise_group_power + ($noise_value)^2
      let noise_group_count = noise_group_count + 1
    end
  end
  fread noise_line $noise_file noise_length
end
fclose $noise_file

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let noise_valid = 1
if noise_total_found <> 1
  echo error: noise.inc: the integrated plot has no onoise_total
  let noise_valid = 0
end
if noise_left_found <> noise_left_listed
  echo error: noise.inc: $&noise_left_found of $&noise_left_listed left-out generators found
  let noise_valid = 0
end
if noise_valid
  let noise_kept_power = noise_total_power - noise_left_power
  if noise_kept_power <= 0
    echo error: noise.inc: no noise is left without the left-out generators
    let noise_valid = 0
  end
end

if noise_valid
  strcmp noise_differs "$noise_tail_power" "none"
  if $noise_differs = 0
    echo error: noise.inc: the spectrum does not fall faster than 1/f at the top of the band
  else
    let noise_tail_pct = 100*$noise_tail_power/noise_kept_power
    if noise_tail_pct <= 1
      let noise_uv = sqrt(noise_kept_power)*1e6
    else
      echo error: noise.inc: $&noise_tail_pct % of the power lies above the band
    end
  end
end

if noise_part_found = noise_part_listed and noise_part_listed > 0
  let noise_part_uv = sqrt(noise_part_power)*1e6
else
  echo error: noise.inc: $&noise_part_found of $&noise_part_listed generators of the part found
end

if noise_valid and noise_group_count > 0 and noise_group_power > 0
  let noise_group_pct = 100*noise_group_power/noise_kept_power
else
  echo error: noise.inc: the group $noise_group makes no noise or has no generator
end
