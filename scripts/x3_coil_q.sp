gimclamp coil Q and series resistance against frequency
.include spice/gimclamp_coil.spice

* COILS AT THEIR LNA VALUES
* Each is driven at one end with the other end and the substrate grounded.
vlg lg 0 dc 0 ac 1
xlg lg 0 0 gimclamp_coil l=8.4n q=15 cp=40f csub=40f
vls ls 0 dc 0 ac 1
xls ls 0 0 gimclamp_coil l=0.2n q=10 cp=10f csub=6f
vld ld 0 dc 0 ac 1
xld ld 0 0 gimclamp_coil l=4n q=10 cp=30f csub=30f

.control
set num_threads=1
echo "frequency_hz q_lg q_ls q_ld r_lg_ohm r_ls_ohm r_ld_ohm"
foreach frequency 0.1e9 0.3e9 0.6e9 1e9 2.44e9 5e9
  ac lin 1 $frequency $frequency
  let z_lg = -1/i(vlg)
  let z_ls = -1/i(vls)
  let z_ld = -1/i(vld)
  let q_lg = imag(z_lg)/real(z_lg)
  let q_ls = imag(z_ls)/real(z_ls)
  let q_ld = imag(z_ld)/real(z_ld)
  let r_lg = real(z_lg)
  let r_ls = real(z_ls)
  let r_ld = real(z_ld)
  echo "$frequency $&q_lg $&q_ls $&q_ld $&r_lg $&r_ls $&r_ld"
  destroy all
end
.endc
.end
